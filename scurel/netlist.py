# ----------------------------------------------------------------------
# netlist.py   Schematic SPICE from templates and the design record
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

CORE_PORTS = ([f"H{h}" for h in range(8)] + [f"R{j}" for j in range(8)]
              + ["M_P", "M_N"] + [f"P{k}" for k in range(8)] + ["VSS"])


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


def write_core(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(core(record))


def _switch(size):
    return {"w_um": f"{size['w_um']:g}", "fingers": size["fingers"]}
