# ----------------------------------------------------------------------
# netlist.py   Schematic SPICE from templates and the design record
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

CORE_PORTS = ([f"H{h}" for h in range(8)] + [f"R{j}" for j in range(8)]
              + ["M_P", "M_N"] + [f"P{k}" for k in range(8)] + ["VSS"])
PHASES = [f"P{k}" for k in range(8)]
TOP_PORTS = (["IN_P", "IN_N"] + [f"OUT{h}" for h in range(8)]
             + ["CK", "CKB", "RSTB", "IBIAS", "VDD", "VSS"])


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def core(record):
    caps, switches = record["caps"], record["switches"]
    return render("csbpf_core.spice.j2", ports=CORE_PORTS,
                  side=f"{caps['unit_side_um']:g}", ch_units=caps["ch_units"], cr_units=caps["cr_units"],
                  rotation=_switch(switches["rotation"]), mixer=_switch(switches["mixer"]),
                  length=f"{switches['length_um']:g}")


def phases(record):
    sizes = record["phases"]
    cells = sizes["cells"]
    inverters = [{"name": f"csbpf_{name}", **cells[name]} for name in ("clock_in", "clock_out", "reset", "ring")]
    stages = [{"name": f"csbpf_stage{index}", **stage} for index, stage in enumerate(sizes["driver"]["stages"], 1)]
    latch = {
        "input_n":  cells["latch_input"]["n"],  "input_p":  cells["latch_input"]["p"],
        "gate_n":   cells["latch_gate"]["n"],   "gate_p":   cells["latch_gate"]["p"],
        "set_n":    cells["latch_set"]["n"],    "set_p":    cells["latch_set"]["p"],
        "keeper_n": cells["latch_keeper"]["n"], "keeper_p": cells["latch_keeper"]["p"],
    }
    return render("csbpf_phases.spice.j2", inverters=inverters + stages, latch=latch, gate=cells["phase_gate"], enable=cells["enable"],
                  driver=[stage["name"] for stage in stages], phases=PHASES)


def gm_cell(record, loop_break=False):
    """The gm-cell subcircuit. loop_break puts a 0 V source VLOOP from the CM
    device gates (CMG) to the loop amplifier's output (CMC), for the loop-gain bench only."""
    bias = record["bias"]
    return render("csbpf_gm.spice.j2", cell=record["gm_cell"], bias=bias, coupling=bias["coupling"],
                  side_um=f"{bias['coupling_side_um']:g}", filter_units=bias["filter_units"],
                  loop_break=loop_break)


def top(record):
    """The csbpf schematic with every subcircuit it uses."""
    cell = render("csbpf.spice.j2", ports=TOP_PORTS, outputs=[f"OUT{h}" for h in range(8)],
                  rotating=[f"R{j}" for j in range(8)], phases=PHASES)
    return core(record) + "\n" + gm_cell(record) + "\n" + phases(record) + "\n" + cell


def write_core(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(core(record))


def write_phases(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(phases(record))


def write_gm_cell(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(gm_cell(record))


def write_top(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(top(record))


def _switch(size):
    return {"w_um": f"{size['w_um']:g}", "fingers": size["fingers"]}
