# ----------------------------------------------------------------------
# sizing.py   First-cut sizes of the charge-sharing core
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

from . import filter as csfilter
from . import model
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

# Array allowance of the area budget, MIM pitch boxes only
ARRAY_AREA_UM2       = 60000.0

GAIN_PASSES          = 12
GAIN_TOLERANCE_DB    = 0.01

# ---------------------------------------------------------------- first cut

# g_o and settle are first cuts until the gm-cell and the switches are sized:
# g_o per side from the 87 to 110 uS seen at L = 0.5 um in the plan review,
# and the charge left after the 5.3 time constants that the switches target.
DEFAULTS = {
    "if_hz":           20e6,
    "fs_hz":           1.6e9,
    "gain_db":         12.0,
    "kit":             "ihp-sg13g2",
    "gm_ms":           3.0,
    "g_o_us":          100.0,
    "settle":          math.exp(-5.3),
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


def solve_c_tot(a, f_if, fs, gm, gain_db):
    """C_tot in F for the wanted gain, by the closed form, confirmed by the step model.

    Both are the ideal filter. The losses that the drawn core adds are left
    to the gm sizing, so C_tot stays where the gain target alone puts it.
    """
    closed = csfilter.gain_constant(a, fs, f_if) * gm / fs / 10 ** (gain_db / 20)
    c_tot = closed
    for _ in range(GAIN_PASSES):
        core = model.Core(fs=fs, c_h=a * c_tot, c_r=(1 - a) * c_tot, gm=gm)
        error_db = model.gain_db(core, f_if) - gain_db
        if abs(error_db) < GAIN_TOLERANCE_DB:
            return c_tot, closed
        c_tot *= 10 ** (error_db / 20)
    raise csfilter.TargetError(f"the step model's gain does not settle on {gain_db} dB")


def model_core(record, **changes):
    """Step model of the drawn core, parasitics and first-cut losses included."""
    caps, estimate, loss = record["caps"], record["parasitics_ff"], record["model"]
    values = {
        "fs":     record["target"]["fs_hz"],
        "c_h":    caps["ch_total_ff"] * 1e-15,
        "c_r":    caps["cr_total_ff"] * 1e-15,
        "c_m":    estimate["M"] * 1e-15,
        "g_o":    loss["g_o_us"] * 1e-6,
        "settle": loss["settle"],
        "gm":     record["gm_cell"]["gm_ms"] * 1e-3,
    }
    return model.Core(**(values | changes))


def predict(record):
    """Figures of the drawn core from the step model."""
    core = model_core(record)
    f_if = record["target"]["if_hz"]
    fc = model.centre_hz(core, f_if)
    return {
        "fc_hz":              fc,
        "fc_error_pct":       100 * (fc - f_if) / f_if,
        "image_rejection_db": model.image_rejection_db(core, f_if),
        "hr3_db":             model.harmonic_rejection_db(core, f_if, 3),
        "gain_db":            model.gain_db(core, f_if),
    }


def first_cut(**targets):
    spec = dict(DEFAULTS, **targets)
    csfilter.check_kit(spec["kit"])
    if not 0 < spec["gain_db"] < 40:
        raise csfilter.TargetError(f"gain {spec['gain_db']} dB is outside (0, 40) dB")
    if not 0.1e9 <= spec["fs_hz"] <= 3.2e9:
        raise csfilter.TargetError(f"step rate {spec['fs_hz']} Hz is outside 0.1 to 3.2 GHz")
    a = csfilter.solve_ratio_88(spec["if_hz"], spec["fs_hz"])
    gm = spec["gm_ms"] * 1e-3

    c_tot, closed = solve_c_tot(a, spec["if_hz"], spec["fs_hz"], gm, spec["gain_db"])
    c_tot, closed = c_tot * 1e15, closed * 1e15

    # parasitics
    rotation = switch_drain_ff(spec["rotation_w_um"], spec["rotation_fingers"])
    mixer = switch_drain_ff(spec["mixer_w_um"], spec["mixer_fingers"])
    parasitic = {
        "R": 8 * rotation + WIRING_FF["R"],
        "H": 8 * rotation + 2 * mixer + WIRING_FF["H"],
        "M": 8 * mixer + WIRING_FF["M"],
    }

    # capacitors
    ch_eff, cr_eff = a * c_tot, (1 - a) * c_tot
    drawn_cr = cr_eff - parasitic["R"]
    if drawn_cr <= 0:
        raise csfilter.TargetError(f"gain {spec['gain_db']} dB needs C_R = {cr_eff:.0f} fF, "
                                   f"under the {parasitic['R']:.0f} fF of switches and wiring")
    side = unit_side_um(drawn_cr / spec["cr_units"])
    _check_unit(side, spec["gain_db"])
    unit = unit_cap_ff(side)
    ch_units = round((ch_eff - parasitic["H"] - spec["load_ff"]) / unit)
    cr_total = spec["cr_units"] * unit + parasitic["R"]
    ch_total = ch_units * unit + parasitic["H"] + spec["load_ff"]
    a_drawn = ch_total / (ch_total + cr_total)
    fc = csfilter.centre_88(a_drawn, spec["fs_hz"])
    _check_area(side, ch_units + spec["cr_units"], spec["gain_db"])

    return {
        "target": {key: spec[key] for key in ("if_hz", "fs_hz", "gain_db", "kit")},
        "filter": {
            "a": a,
            "ratio": a / (1 - a),
            "fc_hz": csfilter.centre_88(a, spec["fs_hz"]),
        },
        "gm_cell": {"gm_ms": spec["gm_ms"], "closed_form_c_tot_ff": closed},
        "model": {"g_o_us": spec["g_o_us"], "settle": spec["settle"]},
        "caps": {
            "c_tot_eff_ff": c_tot,
            "ch_eff_ff": ch_eff,
            "cr_eff_ff": cr_eff,
            "unit_side_um": side,
            "unit_ff": unit,
            "cr_units": spec["cr_units"],
            "ch_units": ch_units,
            "load_ff": spec["load_ff"],
            "cr_total_ff": cr_total,
            "ch_total_ff": ch_total,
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


def _check_unit(side, gain_db):
    from .layout.caps import Unit
    try:
        Unit(side)
    except ValueError as error:
        raise csfilter.TargetError(f"gain {gain_db} dB asks for a {side} um MIM unit: {error}") from None


def _check_area(side, units_per_pair, gain_db):
    from .layout.caps import Unit
    unit = Unit(side)
    area = csfilter.PHASES * units_per_pair * unit.pitch_x * unit.pitch_y
    if area > ARRAY_AREA_UM2:
        raise csfilter.TargetError(f"gain {gain_db} dB needs {area:.0f} um2 of MIM units, "
                                   f"over the {ARRAY_AREA_UM2:.0f} um2 array allowance")


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design record at {path}; run make design")
    return json.loads(path.read_text())
