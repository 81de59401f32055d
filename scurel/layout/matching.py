# ----------------------------------------------------------------------
# matching.py   Finger order, end dummies and mirror of matched rows
# ----------------------------------------------------------------------

import statistics
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

# ---------------------------------------------------------------- matched devices

# P-side device and its mirror partner on the N side
PAIRS = {
    "XMNP": "XMNN",
    "XMPP": "XMPN",
    "XMCP": "XMCN",
    "XMS1": "XMS3",
    "XMS2": "XMS4",
    "XMBA": "XMBB",
}

GROUPS = [
    ("XMNP", "XMNN"),
    ("XMPP", "XMPN"),
    ("XMCP", "XMCN"),
    ("XMS1", "XMS2"),
    ("XMS3", "XMS4"),
    ("XMBA", "XMBB"),
]

DUMMY       = "dummy"

# An end dummy further than this many gate pitches from its row does not
# shield the row's last finger, so it is not counted.
DUMMY_REACH = 3.0

# ---------------------------------------------------------------- layers

STACK        = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
LABELLED     = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
TEXT         = (63, 0)
TEXT_PURPOSE = 25


class InputError(Exception):
    """The layout or the schematic cannot be judged."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass
class Finger:
    kind: str
    x: float
    y: float
    width: float
    length: float
    gate: str
    diffusions: tuple
    bottom: float
    top: float
    device: str = ""

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f})"


# ---------------------------------------------------------------- schematic

def _logical_lines(text, path):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def read_schematic(path, subckt):
    """Transistors of one subcircuit: name -> Device."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no schematic at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path} cannot be read: {error}") from None

    devices = {}
    inside = closed = False
    for number, line in _logical_lines(text, path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise InputError(f"{path}:{number}: a subcircuit inside {subckt}")
            if len(words) > 1 and words[1].lower() == subckt.lower():
                if closed:
                    raise InputError(f"{path}:{number}: subcircuit {subckt} defined twice")
                inside = True
            continue
        if head == ".ends":
            if inside:
                inside, closed = False, True
            continue
        if not inside:
            continue
        if head[0] in "xm":
            device = _instance(words, f"{path}:{number}")
            if device is None:
                continue
            if device.name in devices:
                raise InputError(f"{path}:{number}: {device.name} appears twice")
            devices[device.name] = device
        elif head[0] not in "cdilrv":
            raise InputError(f"{path}:{number}: cannot read '{line}'")

    if inside:
        raise InputError(f"{path}: subcircuit {subckt} has no .ends")
    if not closed:
        raise InputError(f"{path} has no subcircuit {subckt}")
    if not devices:
        raise InputError(f"{path}: subcircuit {subckt} holds no transistor")
    return devices


def _instance(words, where):
    """A transistor from an instance line, or None for another kind of instance."""
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    if not nodes:
        raise InputError(f"{where}: {words[0]} has no model")
    model = nodes[-1].lower()
    kind = "n" if "nmos" in model else "p" if "pmos" in model else None
    if kind is None:
        if words[0][0].lower() == "m":
            raise InputError(f"{where}: {words[0]} has the unknown model {nodes[-1]}")
        return None
    if len(nodes) != 5:
        raise InputError(f"{where}: {words[0]} needs drain, gate, source, bulk and model")
    drain, gate, source = (net.upper() for net in nodes[:3])
    return Device(words[0].upper(), kind, drain, gate, source)


# ---------------------------------------------------------------- extraction

def _drawn_box(layout, cell):
    box = db.Box()
    for number, datatype in LAYERS.values():
        index = layout.find_layer(number, datatype)
        if index is not None:
            box += cell.bbox(index)
    if box.empty():
        raise InputError(f"{cell.name} has no drawn shapes")
    return box


def _gate_boxes(layout, cell, active, poly):
    """Gate boxes of the flat cell, keyed by their centre as the extractor rounds it."""
    gates = db.Region(cell.begin_shapes_rec(active)) & db.Region(cell.begin_shapes_rec(poly))
    boxes = {}
    for polygon in gates.each_merged():
        box = polygon.bbox()
        boxes[box.center().x, box.center().y] = (box, polygon.is_box())
    return boxes


def extract(layout, cell):
    """Fingers of the flattened cell, the gates that are neither NMOS nor PMOS, and a diffusion probe."""
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    # front end
    active, poly, contact = polygons("Activ"), polygons("GatPoly"), polygons("Cont")
    well, implant = polygons("NWell"), polygons("pSD")
    gate = active & poly
    diffusion = active - poly
    n_gate = gate - well - implant
    p_gate = gate & well & implant
    odd_gate = gate - n_gate - p_gate
    n_diffusion = diffusion - well
    p_diffusion = diffusion & well
    for region, name in ((n_gate, "n_gate"), (p_gate, "p_gate"), (n_diffusion, "n_diffusion"),
                         (p_diffusion, "p_diffusion")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": n_diffusion, "G": n_gate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": p_diffusion, "G": p_gate, "P": poly})

    # back end, with the MIM top plate kept apart from Metal5
    layers = {name: polygons(name) for name in STACK + ["MIM", "TopVia1", "TopMetal1"]}
    on_mim = layers["TopVia1"] & layers["MIM"]
    off_mim = layers["TopVia1"] - layers["MIM"]
    l2n.register(on_mim, "tv1_mim")
    l2n.register(off_mim, "tv1_m5")

    conductors = [poly, contact, n_diffusion, p_diffusion, on_mim, off_mim] + list(layers.values())
    for region in conductors:
        l2n.connect(region)
    for region in (poly, n_diffusion, p_diffusion, layers["Metal1"]):
        l2n.connect(contact, region)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["Metal5"], off_mim)
    l2n.connect(off_mim, layers["TopMetal1"])
    l2n.connect(layers["TopMetal1"], on_mim)
    l2n.connect(on_mim, layers["MIM"])

    # labels
    for name in LABELLED:
        number, _ = LAYERS[name]
        texts = l2n.make_text_layer(layout.layer(number, TEXT_PURPOSE), f"{name}.text")
        l2n.connect(layers[name], texts)
    l2n.connect(layers["Metal1"], l2n.make_text_layer(layout.layer(*TEXT), "TEXT"))

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise InputError(f"{cell.name}: extraction left no circuit")

    boxes = _gate_boxes(layout, cell, layout.layer(*LAYERS["Activ"]), layout.layer(*LAYERS["GatPoly"]))
    dbu = layout.dbu
    fingers, bent = [], []
    for device in circuit.each_device():
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        found = boxes.get((point.x, point.y)) or next(
            (entry for entry in boxes.values() if entry[0].contains(point)), None)
        if found is None:
            raise InputError(f"{cell.name}: a device at ({centre.x:.3f}, {centre.y:.3f}) matches no gate")
        box, rectangle = found
        names = [_net_name(device.net_for_terminal(terminal)) for terminal in ("G", "S", "D")]
        finger = Finger("n" if device.device_class().name == "NMOS" else "p",
                        (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu,
                        device.parameter("W"), device.parameter("L"), names[0], tuple(names[1:]),
                        box.bottom * dbu, box.top * dbu)
        fingers.append(finger)
        if not rectangle or abs(box.height() * dbu - finger.width) > dbu / 2:
            bent.append(finger)
    odd = [polygon.bbox().center().to_dtype(dbu) for polygon in odd_gate.each_merged()]

    def shared(left, right):
        """Net of the diffusion midway between two fingers, empty where there is none."""
        region = n_diffusion if left.kind == "n" else p_diffusion
        middle = db.DPoint((left.x + left.length / 2 + right.x - right.length / 2) / 2, (left.y + right.y) / 2)
        return _net_name(l2n.probe_net(region, middle))

    return fingers, bent, odd, shared


def _net_name(net):
    return (net.name or "").upper() if net is not None else ""


# ---------------------------------------------------------------- identification

def identify(fingers, devices):
    """Name every finger after its schematic device or as a dummy; findings of those that fail."""
    findings = []
    for finger in fingers:
        nets = (finger.gate,) + finger.diffusions
        if not all(nets):
            findings.append(f"unlabelled: {finger.kind}MOS finger at {finger.where()} has a terminal "
                            f"on no labelled net (gate {finger.gate or '?'}, diffusions "
                            f"{finger.diffusions[0] or '?'}, {finger.diffusions[1] or '?'})")
            continue
        # shorted on one net, as LVS drops it: the supply, or a pair's source
        if len(set(nets)) == 1:
            finger.device = DUMMY
            continue
        found = [device.name for device in devices.values()
                 if device.kind == finger.kind and device.gate == finger.gate
                 and sorted((device.drain, device.source)) == sorted(finger.diffusions)]
        if len(found) == 1:
            finger.device = found[0]
        else:
            which = "no schematic device" if not found else " and ".join(found)
            findings.append(f"unidentified: {finger.kind}MOS finger at {finger.where()} (gate {finger.gate}, "
                            f"diffusions {finger.diffusions[0]}, {finger.diffusions[1]}) matches {which}")
    return findings


# ---------------------------------------------------------------- rows

def rows(fingers):
    """Fingers of one kind whose gates overlap in y, each row sorted by x."""
    found = []
    for kind in ("n", "p"):
        band, top = [], None
        for finger in sorted((finger for finger in fingers if finger.kind == kind), key=lambda f: f.bottom):
            if band and finger.bottom >= top:
                found.append(sorted(band, key=lambda f: f.x))
                band = []
            top = max(top, finger.top) if band else finger.top
            band.append(finger)
        if band:
            found.append(sorted(band, key=lambda f: f.x))
    return found


def _runs(row, members):
    """Index ranges of the row where consecutive fingers all satisfy `members`."""
    runs, start = [], None
    for index, finger in enumerate(row + [None]):
        inside = finger is not None and members(finger)
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            runs.append((start, index))
            start = None
    return runs


def _pitch(fingers):
    steps = [b.x - a.x for a, b in zip(fingers, fingers[1:])]
    return statistics.median(steps) if steps else 0.0


# ---------------------------------------------------------------- rules

def finger_order(row, group, devices, probe):
    """Units of two fingers sharing the drain, alternating between the group's devices."""
    findings = []
    label = "/".join(group)
    for start, end in _runs(row, lambda finger: finger.device in group):
        run = row[start:end]
        where = f"{label} at y {run[0].y:.3f}, x {run[0].x:.3f} to {run[-1].x:.3f}"
        missing = [name for name in group if all(finger.device != name for finger in run)]
        if missing:
            findings.append(f"finger order: {where} holds no finger of {', '.join(missing)}")
        if len(run) % 2:
            findings.append(f"finger order: {where} holds an odd number of fingers ({len(run)})")
        units = []
        for left, right in zip(run[::2], run[1::2]):
            shared = probe(left, right)
            if left.device != right.device or shared != devices[left.device].drain:
                findings.append(f"finger order: {where}, fingers at x {left.x:.3f} and {right.x:.3f} "
                                f"({left.device}, {right.device}) are not a unit sharing its drain "
                                f"(between them {shared or 'no diffusion'})")
            units.append(left)
        for first, second in zip(units, units[1:]):
            if first.device == second.device:
                findings.append(f"finger order: {where}, adjacent units at x {first.x:.3f} and {second.x:.3f} "
                                f"are both {first.device}")
    return findings


def end_dummies(row, matched):
    """A dummy finger next to both ends of every run of matched fingers."""
    findings = []
    for start, end in _runs(row, lambda finger: finger.device in matched):
        run = row[start:end]
        reach = DUMMY_REACH * _pitch(run) if len(run) > 1 else float("inf")
        names = "/".join(sorted({finger.device for finger in run}))
        for side, index, end_finger in (("left", start - 1, run[0]), ("right", end, run[-1])):
            neighbour = row[index] if 0 <= index < len(row) else None
            if neighbour is None:
                problem = "no finger"
            elif neighbour.device != DUMMY:
                problem = f"a finger of {neighbour.device or 'no device'}"
            elif abs(neighbour.x - end_finger.x) > reach + 1e-9:
                problem = f"a dummy {abs(neighbour.x - end_finger.x):.3f} um away"
            else:
                continue
            findings.append(f"dummy: row of {names} at y {end_finger.y:.3f} has {problem} at its {side} end "
                            f"(x {end_finger.x:.3f})")
    return findings


def mirror(fingers, pairs, axis, dbu):
    """Every finger of a pair has its partner's finger at the mirror position."""
    findings = []
    tolerance = dbu * (1 + 1e-6)
    by_device = {}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger)
    for p_side, n_side in pairs.items():
        for device, partner in ((p_side, n_side), (n_side, p_side)):
            for finger in by_device.get(device, []):
                x = 2 * axis - finger.x
                if not any(abs(other.x - x) <= tolerance and abs(other.y - finger.y) <= tolerance
                           and abs(other.width - finger.width) < dbu / 2
                           and abs(other.length - finger.length) < dbu / 2
                           for other in by_device.get(partner, [])):
                    findings.append(f"mirror: {device} finger at {finger.where()}, W {finger.width:g} L "
                                    f"{finger.length:g}, has no {partner} finger at ({x:.3f}, {finger.y:.3f})")
    return findings


def presence(fingers, devices, pairs, groups):
    findings = []
    placed = {finger.device for finger in fingers}
    named = list(dict.fromkeys([name for pair in pairs.items() for name in pair]
                               + [name for group in groups for name in group]))
    for name in named:
        if name not in devices:
            findings.append(f"missing: matched device {name} is not in the schematic")
        elif name not in placed:
            findings.append(f"missing: matched device {name} has no finger in the layout")
    return findings


# ---------------------------------------------------------------- whole cell

def check(layout, cell, schematic, axis=None, pairs=PAIRS, groups=GROUPS):
    """Findings and report lines of the matched rows of a loaded cell; no findings is a pass."""
    devices = read_schematic(schematic, cell.name)
    box = _drawn_box(layout, cell)
    dbu = layout.dbu
    if axis is None:
        axis = (box.left + box.right) / 2 * dbu
    fingers, bent, odd, shared = extract(layout, cell)

    findings = [f"unidentified: gate at ({centre.x:.3f}, {centre.y:.3f}) is neither NMOS nor PMOS"
                for centre in odd]
    findings += identify(fingers, devices)
    findings += presence(fingers, devices, pairs, groups)
    matched = {name for group in groups for name in group} | set(pairs) | set(pairs.values())
    findings += [f"finger order: {finger.device} finger at {finger.where()} is not a vertical rectangle "
                 f"of height W" for finger in bent if finger.device in matched]

    # rows and mirror only for devices the schematic holds
    matched &= set(devices)
    groups = [group for group in groups if all(name in devices for name in group)]
    pairs = {p_side: n_side for p_side, n_side in pairs.items() if p_side in devices and n_side in devices}

    found_rows = rows(fingers)
    for row in found_rows:
        for group in groups:
            findings += finger_order(row, group, devices, shared)
        findings += end_dummies(row, matched)
    findings += mirror(fingers, pairs, axis, dbu)

    dummies = sum(finger.device == DUMMY for finger in fingers)
    report = [f"{cell.name}: {len(fingers)} fingers, {dummies} dummies, {len(found_rows)} rows, "
              f"mirror axis x {axis:.3f}{_pair_centre(fingers, pairs)}"]
    for group in groups:
        members = [finger for finger in fingers if finger.device in group]
        heights = ", ".join(f"{y:.3f}" for y in sorted({round(finger.y, 3) for finger in members}))
        report.append(f"{'/'.join(group)}: {len(members)} fingers, rows at y {heights or 'none'}")
    return findings, report


def _pair_centre(fingers, pairs):
    """Where the matched fingers place the axis, to tell a shifted half from a wrong outline."""
    sides = [[finger.x for finger in fingers if finger.device in names] for names in (pairs, pairs.values())]
    if not all(sides):
        return ""
    return f", pairs centred on x {(statistics.fmean(sides[0]) + statistics.fmean(sides[1])) / 2:.3f}"
