# ----------------------------------------------------------------------
# sizing.py   First-cut sizes of the charge-sharing core
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import filter as csfilter
from .layout.tech import snap

# ---------------------------------------------------------------- process data

MIM_AREA_FF_UM2      = 1.5      # cap_cmim, kit model
MIM_PERIMETER_FF_UM  = 0.04

# Off lv NMOS at 0.3 V, tt, from an ngspice AC run of a 13 um, 2-finger
# switch (doc/reports/core.rst): edge part per um of width, and the
# junction part per um2 of diffusion.
DRAIN_EDGE_FF_UM     = 0.514
DRAIN_AREA_FF_UM2    = 0.89
STRIP_UM             = 0.38     # contacted diffusion between two gates

# Wiring per node, first guess before the drawn geometry is read back.
WIRING_FF = {"R": 15.0, "H": 30.0, "M": 10.0}

# ---------------------------------------------------------------- first cut

DEFAULTS = {
    "if_hz":           20e6,
    "fs_hz":           1.6e9,
    "gain_db":         10.0,
    "kit":             "ihp-sg13g2",
    "c_tot_pf":        4.0,
    "cr_units":        6,
    "load_ff":         50.0,
    "rotation_w_um":   13.0,
    "rotation_fingers": 2,
    "mixer_w_um":      3.0,
    "mixer_fingers":   2,
    "length_um":       0.13,
}


def unit_cap_ff(side_um):
    return MIM_AREA_FF_UM2 * side_um ** 2 + 4 * MIM_PERIMETER_FF_UM * side_um


def unit_side_um(cap_ff):
    """Side of a square MIM with capacitance cap_ff, on the 0.01 um grid."""
    a, b, c = MIM_AREA_FF_UM2, 4 * MIM_PERIMETER_FF_UM, -cap_ff
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side, 2)


def switch_drain_ff(width_um, fingers):
    """Off-switch capacitance on one side, with that side's strips shared."""
    strip_area = width_um / fingers * STRIP_UM * fingers / 2
    return DRAIN_EDGE_FF_UM * width_um + DRAIN_AREA_FF_UM2 * strip_area


def first_cut(**targets):
    spec = dict(DEFAULTS, **targets)
    csfilter.check_kit(spec["kit"])
    if not 0 < spec["gain_db"] < 40:
        raise csfilter.TargetError(f"gain {spec['gain_db']} dB is outside (0, 40) dB")
    if not 0.1e9 <= spec["fs_hz"] <= 3.2e9:
        raise csfilter.TargetError(f"step rate {spec['fs_hz']} Hz is outside 0.1 to 3.2 GHz")
    a = csfilter.solve_ratio_88(spec["if_hz"], spec["fs_hz"])

    # parasitics
    rotation = switch_drain_ff(spec["rotation_w_um"], spec["rotation_fingers"])
    mixer = switch_drain_ff(spec["mixer_w_um"], spec["mixer_fingers"])
    parasitic = {
        "R": 8 * rotation + WIRING_FF["R"],
        "H": 8 * rotation + 2 * mixer + WIRING_FF["H"],
        "M": 8 * mixer + WIRING_FF["M"],
    }

    # capacitors
    c_tot = spec["c_tot_pf"] * 1e3
    ch_eff, cr_eff = a * c_tot, (1 - a) * c_tot
    side = unit_side_um((cr_eff - parasitic["R"]) / spec["cr_units"])
    unit = unit_cap_ff(side)
    ch_units = round((ch_eff - parasitic["H"] - spec["load_ff"]) / unit)
    cr_total = spec["cr_units"] * unit + parasitic["R"]
    ch_total = ch_units * unit + parasitic["H"] + spec["load_ff"]
    a_drawn = ch_total / (ch_total + cr_total)
    fc = csfilter.centre_88(a_drawn, spec["fs_hz"])

    return {
        "target": {key: spec[key] for key in ("if_hz", "fs_hz", "gain_db", "kit")},
        "filter": {
            "a": a,
            "ratio": a / (1 - a),
            "fc_hz": csfilter.centre_88(a, spec["fs_hz"]),
        },
        "caps": {
            "c_tot_eff_ff": c_tot,
            "ch_eff_ff": ch_eff,
            "cr_eff_ff": cr_eff,
            "unit_side_um": side,
            "unit_ff": unit,
            "cr_units": spec["cr_units"],
            "ch_units": ch_units,
            "load_ff": spec["load_ff"],
            "a_first_cut": a_drawn,
            "fc_first_cut_hz": fc,
            "fc_first_cut_error_pct": 100 * (fc - spec["if_hz"]) / spec["if_hz"],
        },
        "switches": {
            "length_um": spec["length_um"],
            "rotation": {"w_um": spec["rotation_w_um"], "fingers": spec["rotation_fingers"],
                         "finger_um": snap(spec["rotation_w_um"] / spec["rotation_fingers"])},
            "mixer": {"w_um": spec["mixer_w_um"], "fingers": spec["mixer_fingers"],
                      "finger_um": snap(spec["mixer_w_um"] / spec["mixer_fingers"])},
        },
        "parasitics_ff": {"estimate": "first cut", **parasitic},
    }


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design record at {path}; run make design")
    return json.loads(path.read_text())
