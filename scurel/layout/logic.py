# ----------------------------------------------------------------------
# logic.py   Leaf cells of the phase generator, from its sizes
# ----------------------------------------------------------------------

from .mos import from_size
from .rows import LEAF_GAP, Leaf, Placed

INVERTER = ("A", "Y", "VDD", "VSS")
LATCH_R = ("D", "CK", "CKB", "RST", "Q", "X", "VDD", "VSS")
LATCH_S = ("D", "CK", "CKB", "RSTN", "Q", "X", "VDD", "VSS")


def cells_of(sizes):
    try:
        return sizes["cells"]
    except (KeyError, TypeError):
        raise ValueError("phase sizes have no cells section") from None


def pair(cells, name):
    try:
        return cells[name]["n"], cells[name]["p"]
    except (KeyError, TypeError):
        raise ValueError(f"phase sizes have no n and p entry for {name}") from None


# ---------------------------------------------------------------- gates

def inverter(name, pair):
    return Leaf(name, INVERTER, [
        from_size("MN", "n", "Y", "A", "VSS", pair["n"]),
        from_size("MP", "p", "Y", "A", "VDD", pair["p"]),
    ])


def nand3(sizes):
    n, p = pair(cells_of(sizes), "phase_gate")
    return Leaf("csbpf_nand3", ("A", "B", "C", "Y", "VDD", "VSS"), [
        from_size("MN1", "n", "Y", "A", "A1", n),
        from_size("MN2", "n", "A1", "B", "A2", n),
        from_size("MN3", "n", "A2", "C", "VSS", n),
        from_size("MP1", "p", "Y", "A", "VDD", p),
        from_size("MP2", "p", "Y", "B", "VDD", p),
        from_size("MP3", "p", "Y", "C", "VDD", p),
    ])


def nand2(sizes):
    n, p = pair(cells_of(sizes), "enable")
    return Leaf("csbpf_nand2", ("A", "B", "Y", "VDD", "VSS"), [
        from_size("MN1", "n", "Y", "A", "A1", n),
        from_size("MN2", "n", "A1", "B", "VSS", n),
        from_size("MP1", "p", "Y", "A", "VDD", p),
        from_size("MP2", "p", "Y", "B", "VDD", p),
    ])


# ---------------------------------------------------------------- latches

def _clocked(cells):
    """Input stage and keeper, common to both latches."""
    input_n, input_p = pair(cells, "latch_input")
    keeper_n, keeper_p = pair(cells, "latch_keeper")
    n = [from_size("MN2", "n", "X", "CK", "A2", input_n),
         from_size("MN1", "n", "A2", "D", "VSS", input_n)]
    p = [from_size("MP2", "p", "X", "CKB", "A1", input_p),
         from_size("MP1", "p", "A1", "D", "VDD", input_p)]
    keeper = ([from_size("MN6", "n", "X", "CKB", "A5", keeper_n),
               from_size("MN5", "n", "A5", "Q", "VSS", keeper_n)],
              [from_size("MP6", "p", "X", "CK", "A4", keeper_p),
               from_size("MP5", "p", "A4", "Q", "VDD", keeper_p)])
    return n, p, keeper


def latch_r(sizes):
    cells = cells_of(sizes)
    n, p, (keeper_n, keeper_p) = _clocked(cells)
    gate_n, gate_p = pair(cells, "latch_gate")
    n += [from_size("MN3", "n", "Q", "X", "VSS", gate_n),
          from_size("MN4", "n", "Q", "RST", "VSS", gate_n)]
    p += [from_size("MP4", "p", "Q", "X", "A3", gate_p),
          from_size("MP3", "p", "A3", "RST", "VDD", gate_p)]
    return Leaf("csbpf_latch_r", LATCH_R, n + keeper_n + p + keeper_p)


def latch_s(sizes):
    cells = cells_of(sizes)
    n, p, (keeper_n, keeper_p) = _clocked(cells)
    set_n, set_p = pair(cells, "latch_set")
    n += [from_size("MN3", "n", "Q", "X", "A3", set_n),
          from_size("MN4", "n", "A3", "RSTN", "VSS", set_n)]
    p += [from_size("MP3", "p", "Q", "X", "VDD", set_p),
          from_size("MP4", "p", "Q", "RSTN", "VDD", set_p)]
    return Leaf("csbpf_latch_s", LATCH_S, n + keeper_n + p + keeper_p)


def flop(latch, name, nets):
    """Master and slave latch_r of csbpf_flop, as two leaves with the flop's nets."""
    outer = {port: nets.get(port, f"{name}.{port}") for port in ("D", "CK", "CKB", "RST", "Q", "M")}
    master = {"D": outer["D"], "CK": outer["CKB"], "CKB": outer["CK"], "RST": outer["RST"],
              "Q": outer["M"], "X": f"{name}.MB"}
    slave = {"D": outer["M"], "CK": outer["CK"], "CKB": outer["CKB"], "RST": outer["RST"],
             "Q": outer["Q"], "X": f"{name}.QB"}
    return [(latch, f"{name}.XM", master), (latch, f"{name}.XS", slave)]


# ---------------------------------------------------------------- driver

def driver_stages(sizes):
    try:
        stages = sizes["driver"]["stages"]
    except (KeyError, TypeError):
        raise ValueError("phase sizes have no driver stages") from None
    if not isinstance(stages, list) or len(stages) % 2 == 0:
        raise ValueError(f"the driver needs an odd number of stages, not {stages!r}")
    return [inverter(f"csbpf_stage{index}", stage) for index, stage in enumerate(stages, 1)]


def split(stage, limit):
    """A stage as parallel inverters, none wider than `limit` where its fingers allow."""
    most = min(device.fingers for device in stage.mosfets)
    for parts in range(1, most + 1):
        pieces = []
        for part in range(parts):
            sizes = {}
            for device in stage.mosfets:
                fingers = device.fingers // parts + (1 if part < device.fingers % parts else 0)
                sizes[device.kind] = {"w_um": device.width * fingers, "l_um": device.length, "fingers": fingers}
            pieces.append(inverter(f"{stage.name}_part{part + 1}" if parts > 1 else stage.name, sizes))
        if max(piece.width for piece in pieces) <= limit + 1e-6 or parts == most:
            return pieces


def driver(stages, name, nets):
    """The chain of csbpf_driver: stage i drives stage i + 1, each stage one or more parallel parts."""
    chain = []
    for index, parts in enumerate(stages, 1):
        source = nets["A"] if index == 1 else f"{name}.S{index - 1}"
        target = nets["Y"] if index == len(stages) else f"{name}.S{index}"
        for part, stage in enumerate(parts, 1):
            suffix = f".{part}" if len(parts) > 1 else ""
            chain.append((stage, f"{name}.X{index}{suffix}", {"A": source, "Y": target}))
    return chain


def place_leaves(members, x0=0.0):
    """Leaves left to right from x0, a diffusion space apart."""
    placed, x = [], x0
    for leaf, name, nets in members:
        placed.append(Placed(leaf, x, name, nets))
        x = round(x + leaf.width + LEAF_GAP, 6)
    return placed
