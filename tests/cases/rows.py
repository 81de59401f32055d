# ----------------------------------------------------------------------
# rows.py   Small synthetic transistor rows for the matching check
# ----------------------------------------------------------------------

import klayout.db as db

from scurel.layout import tech

LENGTH = 0.5
WIDTH  = 2.0
PITCH  = 1.5
SPLIT  = 0.3
MARGIN = 0.4

DUMMY = "D"
SUPPLY = {"n": "VSS", "p": "VDD"}

# name: kind, drain, gate, source
DEVICES = {
    "XMNP": ("n", "M_P", "GN_P", "VSS"),
    "XMNN": ("n", "M_N", "GN_N", "VSS"),
    "XMPP": ("p", "M_P", "GP_P", "VDD"),
    "XMPN": ("p", "M_N", "GP_N", "VDD"),
    "XMCP": ("n", "M_P", "CMC", "VSS"),
    "XMCN": ("n", "M_N", "CMC", "VSS"),
    "XMBA": ("p", "SA", "IBIAS", "VDD"),
    "XMBB": ("p", "SB", "IBIAS", "VDD"),
    "XMS1": ("p", "CMX", "M_P", "SA"),
    "XMS2": ("p", "CMC", "VCM", "SA"),
    "XMS3": ("p", "CMX", "M_N", "SB"),
    "XMS4": ("p", "CMC", "VCM", "SB"),
    "XMREF": ("p", "IBIAS", "IBIAS", "VDD"),
}

# Rows across the axis, bottom to top. The inverter row is the widest and
# sets the drawn box. The sense pairs sit one on each half of the top row,
# the reference between them.
ACROSS = {
    "inverter_n": ("n", [DUMMY] + ["XMNN", "XMNN", "XMNP", "XMNP"] * 4 + [DUMMY]),
    "inverter_p": ("p", [DUMMY] + ["XMPN", "XMPN", "XMPP", "XMPP"] * 3 + [DUMMY]),
    "cm":         ("n", [DUMMY, "XMCN", "XMCN", "XMCP", "XMCP", DUMMY]),
    "tail":       ("p", [DUMMY] + ["XMBB", "XMBB", "XMBA", "XMBA"] * 2 + [DUMMY]),
}
SENSE_N = [DUMMY, "XMS3", "XMS3", "XMS4", "XMS4", DUMMY]
SENSE_P = [DUMMY, "XMS2", "XMS2", "XMS1", "XMS1", DUMMY]
REFERENCE = ["XMREF", "XMREF"]
ROW_PITCH = 4.0
SENSE_INSET = 1.5


def schematic(path, subckt="csbpf_gm"):
    lines = [f".subckt {subckt} M_P M_N VDD VSS"]
    for name, (kind, drain, gate, source) in DEVICES.items():
        bulk = source if name.startswith("XMS") else SUPPLY[kind]
        lines.append(f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w=4u l={LENGTH:g}u ng=2")
    lines.append(f".ends {subckt}")
    path.write_text("\n".join(lines) + "\n")
    return path


def terminals(kind, names, dummy_gate=None):
    """(left, gate, right) nets of each finger; fingers of a device pair up from the left, drain inside."""
    nets = []
    index = 0
    while index < len(names):
        name = names[index]
        if name == DUMMY:
            # a sense pair's dummy is tied to its source, as in the drawn cell
            beside = [names[at] for at in (index - 1, index + 1) if 0 <= at < len(names) and names[at] != DUMMY]
            sense = [other for other in beside if other.startswith("XMS")]
            net = DEVICES[sense[0]][3] if sense else SUPPLY[kind]
            nets.append((net, dummy_gate if sense and dummy_gate else net, net))
            index += 1
            continue
        _, drain, gate, source = DEVICES[name]
        nets.append((source, gate, drain))
        if index + 1 < len(names) and names[index + 1] == name:
            nets.append((drain, gate, source))
            index += 1
        index += 1
    return nets


def _strip(cell, net, x, y, labelled, text_layer):
    """Contact and Metal1 of one diffusion strip centred on x, with its label."""
    tech.rect(cell, "Cont", x - 0.08, y + WIDTH / 2 - 0.08, x + 0.08, y + WIDTH / 2 + 0.08)
    box = tech.rect(cell, "Metal1", x - 0.1, y + 0.2, x + 0.1, y + WIDTH - 0.2)
    if labelled:
        _label(cell, net, box, text_layer)


def _label(cell, net, box, text_layer):
    if text_layer:
        cell.shapes(cell.layout().layer(63, 0)).insert(db.DText(net, box.center().x, box.center().y))
    else:
        cell.shapes(tech.layer(cell.layout(), "Metal1", "text")).insert(db.DText(net, box.center().x, box.center().y))


def row(cell, kind, names, x, y, bare=(), text_layer=False, dummy_gate=None):
    """Fingers at x, x + PITCH, ... with the Activ split where neighbouring strips differ.

    `bare` holds strip indices (0 left of the first finger) drawn without a label.
    """
    nets = terminals(kind, names, dummy_gate)
    centres = [x + index * PITCH for index in range(len(nets))]
    for index, (centre, (left, gate, right)) in enumerate(zip(centres, nets)):
        split_left = index > 0 and nets[index - 1][2] != left
        split_right = index + 1 < len(nets) and nets[index + 1][0] != right
        x1 = centre - PITCH / 2 + (SPLIT / 2 if split_left else 0.0)
        x2 = centre + PITCH / 2 - (SPLIT / 2 if split_right else 0.0)
        tech.rect(cell, "Activ", x1, y, x2, y + WIDTH)
        tech.rect(cell, "GatPoly", centre - LENGTH / 2, y - 0.3, centre + LENGTH / 2, y + WIDTH + 0.8)
        tech.rect(cell, "Cont", centre - 0.08, y + WIDTH + 0.42, centre + 0.08, y + WIDTH + 0.58)
        pad = tech.rect(cell, "Metal1", centre - 0.15, y + WIDTH + 0.35, centre + 0.15, y + WIDTH + 0.65)
        _label(cell, gate, pad, text_layer)

        # strips, a shared one drawn by the finger on its left
        gate_edge = LENGTH / 2
        if index == 0 or split_left:
            where = (x1 + centre - gate_edge) / 2 if split_left else centre - PITCH / 2
            _strip(cell, left, where, y, index not in bare, text_layer)
        where = (centre + gate_edge + x2) / 2 if split_right else centre + PITCH / 2
        _strip(cell, right, where, y, index + 1 not in bare, text_layer)

    if kind == "p":
        x1, x2 = centres[0] - PITCH / 2 - MARGIN, centres[-1] + PITCH / 2 + MARGIN
        tech.rect(cell, "NWell", x1, y - MARGIN, x2, y + WIDTH + MARGIN)
        tech.rect(cell, "pSD", x1, y - MARGIN, x2, y + WIDTH + MARGIN)
    return centres


def write(path, shift_n=0.0, shift_p=0.0, bare=(), text_layer=False, top="csbpf_gm", sense_dummy_gate=None,
          **changes):
    """The rows of ACROSS centred on the inverter row, then the sense rows, in one top cell.

    `changes` replace rows of ACROSS by name, and None leaves one out.
    """
    layout = tech.new_layout()
    cell = layout.create_cell(top)
    across = {name: names for name, (_, names) in ACROSS.items()} | changes
    axis = (len(ACROSS["inverter_n"][1]) - 1) * PITCH / 2
    y = 0.0
    for name, (kind, _) in ACROSS.items():
        names = across[name]
        if names:
            start = axis - (len(names) - 1) * PITCH / 2
            row(cell, kind, names, start, y, bare if name == "inverter_n" else (), text_layer)
        y += ROW_PITCH
    left = axis - (len(ACROSS["inverter_n"][1]) - 1) * PITCH / 2 + SENSE_INSET
    row(cell, "p", SENSE_N, left + shift_n, y, text_layer=text_layer, dummy_gate=sense_dummy_gate)
    row(cell, "p", REFERENCE, axis - (len(REFERENCE) - 1) * PITCH / 2, y, text_layer=text_layer)
    row(cell, "p", SENSE_P, 2 * axis - left - (len(SENSE_P) - 1) * PITCH + shift_p, y, text_layer=text_layer,
        dummy_gate=sense_dummy_gate)
    layout.write(str(path))
    return path
