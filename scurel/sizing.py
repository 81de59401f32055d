# ----------------------------------------------------------------------
# sizing.py   Sizes of the CS-BPF from targets and gm/ID tables
# ----------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np

from . import corners
from . import filter as csfilter
from . import gmcell, gmid, model, parasitics, primitives
from .layout.caps import Unit
from .layout.tech import snap

# ---------------------------------------------------------------- process data

# Wiring per node before the first drawing is read back
WIRING_FF = {"R": 15.0, "H": 30.0, "M": 10.0}

# Array allowance of the area budget, MIM pitch boxes only
ARRAY_AREA_UM2       = 60000.0

GAIN_PASSES          = 24
GAIN_TOLERANCE_DB    = 0.01

# ---------------------------------------------------------------- timing and levels

SETTLING_TAU         = 5.3      # time constants per share at the worse ss corner
CK_DUTY_TOLERANCE    = 0.02     # CK duty 50 +/- 2 %
PHASE_GAP_S          = 70e-12   # phase gap allowance at the slow corners, where it is widest
PHASE_EDGES_S        = 90e-12   # a pulse's rise and fall between VDD/2 and 0.9 VDD at the slow corners
MIXER_RON_OHM        = 1000.0
FINGER_MAX_UM        = 8.0
V_CM_SLOW_MAX        = 0.29     # highest V_CM allowed at the ss corners
SLOW_CORNERS         = ("slow", "slow_cold")

# ---------------------------------------------------------------- gm-cell choices

GM_ID_N              = 14.0     # 1/V at VDS = V_CM, NMOS of the inverter
GM_ID_P              = 14.0     # 1/V, PMOS of the inverter
GM_ID_CM             = 10.0     # 1/V, CM devices
CM_SHARE             = 0.25     # of the PMOS current, sunk by the CM device
CM_LENGTH_UM         = 1.0
COUPLING             = 16.0     # coupling cap over the gate it drives
BIAS_ALLOWANCE_UA    = 150.0    # IBIAS, its mirrors, the V_CM divider, CM amplifier
G_O_LIMIT_US         = 150.0
# The table figure holds the tt currents and leaves out the gate-drain feedback
# through the coupling caps, which the operating-point bench puts at 20 to 35 uS.
G_O_TARGET_US        = 120.0
SLOW_GAIN_FLOOR_DB   = 6.0
GM_CELL_BUDGET_MA    = 1.0
GM_LENGTHS_UM        = (0.13, 0.18, 0.26, 0.5, 1.0)
# NMOS and PMOS lengths of the inverter. With the PMOS at 0.26 um the
# operating-point bench loaded each mixer node with 161 uS at the fast
# corner, and at 1 um the coupling caps grow 2.5 times.
GM_LENGTHS           = ((1.0, 0.5),)

# ---------------------------------------------------------------- fixed point

PASSES               = 10
A_TOLERANCE          = 1e-6
TRIM_TOLERANCE       = 0.002    # effective C_H/C_R against a/(1 - a)
SIDE_STEP_UM         = 0.01

DEFAULTS = {
    "if_hz":           20e6,
    "fs_hz":           1.6e9,
    "gain_db":         12.0,
    "kit":             "ihp-sg13g2",
    "gm_ms":           3.0,
    "cr_units":        6,
    "load_ff":         50.0,
    "length_um":       0.13,
}


class FixedPointError(csfilter.TargetError):
    """The solve, the sizing and the parasitic estimate do not settle."""


# ---------------------------------------------------------------- device tables

class Devices:
    """gm/ID tables of the lv devices, read once from the sweep's folder."""

    def __init__(self, folder="build/gmid"):
        self.folder = folder
        self.tables = {}

    def table(self, device, corner):
        if (device, corner) not in self.tables:
            self.tables[device, corner] = gmid.load(device, corner, self.folder)
        return self.tables[device, corner]

    def ron_ohm_um(self, corner, v_source, length_um=0.13):
        return self.table("nmos", corner).ron_ohm_um(v_source, length_um)


# ---------------------------------------------------------------- capacitors

def first_guess(switches):
    """Node parasitics before anything is drawn: drains plus a fixed wiring guess."""
    rotation = primitives.switch_drain_ff(switches["rotation"]["w_um"], switches["rotation"]["fingers"])
    mixer = primitives.switch_drain_ff(switches["mixer"]["w_um"], switches["mixer"]["fingers"])
    kinds = {"R": 8 * rotation + WIRING_FF["R"],
             "H": 8 * rotation + 2 * mixer + WIRING_FF["H"],
             "M": 8 * mixer + WIRING_FF["M"]}
    return {node: kinds[_kind(node)] for node in primitives.NODES}


def _kind(node):
    return "M" if node.startswith("M") else node[0]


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


# ---------------------------------------------------------------- switches

def on_time_s(fs, worst=True):
    """Time a phase holds a rotation switch on: the slot, shortened by the CK duty error, less the gap and edges.

    The phase generator's own check holds every pulse to 5.3 time constants
    above 0.9 VDD, so these allowances are what it must deliver.
    """
    slot = 1.0 / fs
    if worst:
        slot *= 1 - 2 * CK_DUTY_TOLERANCE
    return slot - PHASE_GAP_S - PHASE_EDGES_S


def mixer_float_s(fs):
    """Part of a step in which a mixer node is not held to a history node.

    It is the step less the on-time the phases are sized for (gap, both
    edges and the CK duty allowance). In the response bench at tt the
    gm-cell's output conductance drains the charge that C_M carries over
    about this time (doc/reports/schematic.rst, section 6).
    """
    return 1.0 / fs - on_time_s(fs)


def size_switches(devices, fs, ch_eff_ff, cr_eff_ff, length_um):
    """Rotation switch for 5.3 tau at the worse ss corner, mixer switch for 1 kohm."""
    series = ch_eff_ff * cr_eff_ff / (ch_eff_ff + cr_eff_ff) * 1e-15
    worst = max(SLOW_CORNERS, key=lambda name: devices.ron_ohm_um(name, V_CM_SLOW_MAX, length_um))
    ron_um = devices.ron_ohm_um(worst, V_CM_SLOW_MAX, length_um)
    ron_max = on_time_s(fs) / SETTLING_TAU / series

    def layout(width):
        fingers = 2 * max(1, math.ceil(width / (2 * FINGER_MAX_UM)))
        finger = math.ceil(width / fingers / 0.005 - 1e-9) * 0.005
        return {"w_um": round(fingers * finger, 4), "fingers": fingers, "finger_um": snap(finger)}

    rotation = layout(ron_um / ron_max)
    rotation |= {"ron_ohm": ron_um / rotation["w_um"], "corner": worst,
                 "tau_ps": ron_um / rotation["w_um"] * series * 1e12}
    rotation["time_constants"] = on_time_s(fs) * 1e12 / rotation["tau_ps"]
    mixer = layout(ron_um / MIXER_RON_OHM)
    mixer |= {"ron_ohm": ron_um / mixer["w_um"], "corner": worst}
    return {"length_um": length_um, "on_time_ps": on_time_s(fs) * 1e12, "v_cm": V_CM_SLOW_MAX,
            "series_ff": series * 1e15, "rotation": rotation, "mixer": mixer}


def settling_fraction(devices, corner, switches, series_ff, worst=False, fs=1.6e9):
    """Charge left after one share, exp(-t_on / (R_on C_s)), at the corner's V_CM."""
    v_cm = V_CM_SLOW_MAX if corner.process == "ss" else corner.vdd / 4
    ron = devices.ron_ohm_um(corner.name, v_cm, switches["length_um"]) / switches["rotation"]["w_um"]
    return math.exp(-on_time_s(fs, worst) / (ron * series_ff * 1e-15))


# ---------------------------------------------------------------- gm-cell

def inverter_at(devices, corner, cell, v_out):
    """gm, g_o and gate capacitance of one side at a corner, with the tt bias currents held."""
    figures = {"gm": 0.0, "g_o": 0.0, "cgg": 0.0}
    vdd = corner.vdd
    for part, vds in (("nmos", v_out), ("pmos", vdd - v_out), ("cm", v_out)):
        size = cell[part]
        table = devices.table("pmos" if part == "pmos" else "nmos", corner.name)
        density = size["id_ua"] * 1e-6 / size["w_um"]
        vgs = table.vgs_at("id_w", density, size["length_um"], vds)
        gm = table.value("gm_id", size["length_um"], vds, vgs) * size["id_ua"] * 1e-6
        gds = gm / table.value("gm_gds", size["length_um"], vds, vgs)
        figures["g_o"] += gds
        if part != "cm":
            figures["gm"] += gm
            figures["cgg"] += table.value("cgg_w", size["length_um"], vds, vgs) * size["w_um"]
        figures[f"{part}_vgs"] = vgs
    return figures


def gm_cell(devices, lengths, current_ua, v_cm=0.3, vdd=1.2):
    """Inverter pair and CM device of one side for a PMOS current, sized at tt."""
    nmos, pmos = devices.table("nmos", "tt"), devices.table("pmos", "tt")
    cell = {
        "nmos": primitives.device_at(nmos, GM_ID_N, current_ua * (1 - CM_SHARE), lengths[0], v_cm),
        "pmos": primitives.device_at(pmos, GM_ID_P, current_ua, lengths[1], vdd - v_cm),
        "cm":   primitives.device_at(nmos, GM_ID_CM, current_ua * CM_SHARE, CM_LENGTH_UM, v_cm),
    }
    for part, table in (("nmos", nmos), ("pmos", pmos), ("cm", nmos)):
        cell[part] = gmcell.paired(cell[part], table.finger_um)
    for part in ("nmos", "pmos"):
        cell[part]["coupling_ff"] = COUPLING * cell[part]["cgg_ff"]
    return cell


def divider_db():
    """Input coupling cap against the gate it drives."""
    return 20 * math.log10(COUPLING / (COUPLING + 1))


def size_gm_cell(devices, core, f_if, gain_db, corner_tt, corner_slow, choices=None, corner_fast=None):
    """NMOS and PMOS lengths and the current that meet the tt gain with the least gate capacitance.

    Lengths whose g_o at the slow or the fast corner exceeds its target are passed over.
    """
    best = None
    for lengths in choices or GM_LENGTHS:

        def at(current):
            cell = gm_cell(devices, lengths, current, corner_tt.vdd / 4, corner_tt.vdd)
            tt = inverter_at(devices, corner_tt, cell, corner_tt.vdd / 4)
            return cell, tt, model.gain_db(_with(core, gm=tt["gm"], g_o=tt["g_o"]), f_if) + divider_db()

        current, tried = 100.0, []
        for _ in range(GAIN_PASSES):
            cell, tt, gain = at(current)
            if abs(gain - gain_db) < GAIN_TOLERANCE_DB:
                break
            tried.append((current, gain))
            if len(tried) > 1 and current > tried[-2][0] and gain < tried[-2][1]:
                # More current gave less gain: g_o, which grows with the
                # current as gm does, has passed the gain's peak.
                current, peak = _gain_peak(lambda value: at(value)[2], tried)
                if peak < gain_db - GAIN_TOLERANCE_DB:
                    raise csfilter.TargetError(
                        f"gain {gain_db} dB is over the {peak:.2f} dB that the gm-cell reaches at tt with L "
                        f"{lengths[0]:g}/{lengths[1]:g} um: past {current:.0f} uA per side its g_o takes "
                        f"more gain than its gm adds")
                continue
            current *= 10 ** ((gain_db - gain) / 20)
        else:
            raise csfilter.TargetError(f"the gm-cell current does not settle on {gain_db} dB")
        slow = inverter_at(devices, corner_slow, cell, corner_slow.vdd / 4)
        checked = [slow] + ([inverter_at(devices, corner_fast, cell, corner_fast.vdd / 4)] if corner_fast else [])
        if max(figures["g_o"] for figures in checked) * 1e6 > G_O_TARGET_US:
            continue
        if best is None or tt["cgg"] < best[1]["cgg"]:
            best = (cell, tt, slow)
    if best is None:
        raise csfilter.TargetError(f"no gm-cell length keeps g_o at the slow and fast corners under "
                                   f"{G_O_TARGET_US:g} uS for {gain_db} dB")
    return best


def _gain_peak(gain_at, tried, passes=40):
    """Current of the highest gain and that gain, by golden section on log current.

    `tried` holds (current, gain) in the order tried, the last current past
    the gain's one peak. The search runs from a tenth of the least current
    tried up to the last.
    """
    low = math.log(min(current for current, _ in tried) / 10)
    high = math.log(tried[-1][0])
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    gain_left, gain_right = gain_at(math.exp(left)), gain_at(math.exp(right))
    for _ in range(passes):
        if gain_left < gain_right:
            low, left, gain_left = left, right, gain_right
            right = low + ratio * (high - low)
            gain_right = gain_at(math.exp(right))
        else:
            high, right, gain_right = right, left, gain_left
            left = high - ratio * (high - low)
            gain_left = gain_at(math.exp(left))
    if gain_left < gain_right:
        return math.exp(right), gain_right
    return math.exp(left), gain_left


def _with(core, **changes):
    values = {name: getattr(core, name) for name in core.__dataclass_fields__}
    return model.Core(**(values | changes))


# ---------------------------------------------------------------- record and model

def model_core(record, corner="tt", **changes):
    """Step model of the drawn core at a corner, per-node parasitics included."""
    caps, nodes = record["caps"], record["parasitics_ff"]["nodes"]
    figures = record["corners"][corner]
    scale = figures["mim_scale"]
    unit = primitives.unit_cap_ff(caps["unit_side_um"], scale)
    values = {
        "fs":     record["target"]["fs_hz"],
        "c_h":    np.array([caps["ch_units"] * unit + nodes[f"H{h}"] + caps["load_ff"] for h in range(8)]) * 1e-15,
        "c_r":    np.array([caps["cr_units"] * unit + nodes[f"R{j}"] for j in range(8)]) * 1e-15,
        "c_m":    (0.5 * (nodes["M_P"] + nodes["M_N"]) + record["gm_cell"]["output_ff"]) * 1e-15,
        "g_o":    figures["g_o_us"] * 1e-6,
        "settle": figures["settle"],
        "gm":     figures["gm_ms"] * 1e-3,
        "float_s": mixer_float_s(record["target"]["fs_hz"]),
    }
    return model.Core(**(values | changes))


def predict(record, corner="tt"):
    """Figures of the drawn core from the step model."""
    core = model_core(record, corner)
    f_if = record["target"]["if_hz"]
    fc = model.centre_hz(core, f_if)
    figures = {
        "fc_hz":              fc,
        "fc_error_pct":       100 * (fc - f_if) / f_if,
        "image_rejection_db": model.image_rejection_db(core, f_if),
        "hr3_db":             model.harmonic_rejection_db(core, f_if, 3),
        "gain_db":            model.gain_db(core, f_if) + divider_db(),
    }
    if "wiring_ff" in record["gm_cell"]:
        drawn = model.centre_hz(_with(core, c_m=core.c_m + record["gm_cell"]["wiring_ff"] * 1e-15), f_if)
        figures["fc_error_drawn_pct"] = 100 * (drawn - f_if) / f_if
    return figures


# ---------------------------------------------------------------- trim

def ratio_for_centre(core, f_if, a):
    """Capacitance ratio a at which the step model centres on f_if.

    C_M, the losses and the mixer's step integration all move the centre,
    so the caps are trimmed to the model, not to eq. 8 alone.
    """
    c_tot = float(np.mean(core.c_h) + np.mean(core.c_r))

    def centre(a_caps):
        return model.centre_hz(_with(core, c_h=a_caps * c_tot, c_r=(1 - a_caps) * c_tot), f_if)

    low, high = a, a + 0.002
    f_low, f_high = centre(low), centre(high)
    for _ in range(8):
        guess = low + (f_if - f_low) * (high - low) / (f_high - f_low)
        f_guess = centre(guess)
        if abs(f_guess - f_if) < 1e-6 * f_if:
            return guess
        low, f_low, high, f_high = high, f_high, guess, f_guess
    raise FixedPointError(f"no capacitance ratio centres the step model on {f_if / 1e6:g} MHz")


def trim(nodes, a_target, c_tot_ff, cr_units, load_ff, previous=None):
    """Unit side on its grid and C_H unit count for the effective ratio a_target.

    Both arrays use one unit, so the ratio moves only through the fixed
    parasitic part. The count nearest the wanted C_tot is kept, and the
    previous side stays while it still meets the ratio, so that the
    fixed point cannot hop between two grid steps.
    """
    p_h = np.mean([nodes[f"H{h}"] for h in range(8)]) + load_ff
    p_r = np.mean([nodes[f"R{j}"] for j in range(8)])
    ratio = a_target / (1 - a_target)

    def error(side, count):
        unit = primitives.unit_cap_ff(side)
        return (count * unit + p_h) / (cr_units * unit + p_r) / ratio - 1

    if previous and abs(error(*previous)) < TRIM_TOLERANCE / 4:
        return previous
    best = None
    nominal = round((a_target * c_tot_ff - p_h) / ((1 - a_target) * c_tot_ff - p_r) * cr_units)
    for count in range(nominal - 3, nominal + 4):
        if count <= ratio * cr_units:
            continue
        unit = (ratio * p_r - p_h) / (count - ratio * cr_units)
        if unit <= 0:
            continue
        side = _side_for(unit)
        side = min((side - SIDE_STEP_UM, side, side + SIDE_STEP_UM), key=lambda s: abs(error(s, count)))
        c_tot = count * primitives.unit_cap_ff(side) + p_h + cr_units * primitives.unit_cap_ff(side) + p_r
        score = abs(c_tot - c_tot_ff)
        if best is None or score < best[0]:
            best = (score, round(side, 2), count)
    if best is None:
        raise FixedPointError(f"the parasitics ({p_r:.0f} fF on R, {p_h:.0f} fF on H) leave no unit "
                              f"that sets C_H/C_R to {ratio:.3f}")
    return best[1], best[2]


def _side_for(unit_ff):
    a, b = primitives.MIM_AREA_FF_UM2, 4 * primitives.MIM_PERIMETER_FF_UM
    return round((-b + math.sqrt(b * b + 4 * a * unit_ff)) / (2 * a) / SIDE_STEP_UM) * SIDE_STEP_UM


# ---------------------------------------------------------------- design

def design(devices, estimate=None, passes=PASSES, gm_wiring=None, **targets):
    """Every size of the block, iterated with the parasitic estimate to a fixed point.

    `estimate(record)` returns the parasitic of every node in fF from the
    drawn core, and `gm_wiring(record)` the wiring that the drawn gm-cell
    adds to M_P and M_N; by default the generators' own geometry is read back.
    """
    spec = dict(DEFAULTS, **targets)
    csfilter.check_kit(spec["kit"])
    if not 0 < spec["gain_db"] < 40:
        raise csfilter.TargetError(f"gain {spec['gain_db']} dB is outside (0, 40) dB")
    if not 0.1e9 <= spec["fs_hz"] <= 3.2e9:
        raise csfilter.TargetError(f"step rate {spec['fs_hz']} Hz is outside 0.1 to 3.2 GHz")
    if estimate is None:
        estimate = parasitics.estimate
    if gm_wiring is None:
        gm_wiring = parasitics.gm_wiring_ff
    f_if, fs = spec["if_hz"], spec["fs_hz"]
    a = csfilter.solve_ratio_88(f_if, fs)
    table = corners.load()

    c_tot, closed = solve_c_tot(a, f_if, fs, spec["gm_ms"] * 1e-3, spec["gain_db"])
    c_tot, closed = c_tot * 1e15, closed * 1e15
    ch_eff, cr_eff = a * c_tot, (1 - a) * c_tot
    switches = size_switches(devices, fs, ch_eff, cr_eff, spec["length_um"])

    nodes = first_guess(switches)
    side, count, lengths = None, None, None
    history = []
    record = None
    for _ in range(passes):
        # the gm-cell lengths found on the first pass are tried first
        record = _record(spec, a, c_tot, closed, switches, nodes, side, count, devices, table, lengths)
        lengths = (record["gm_cell"]["nmos"]["length_um"], record["gm_cell"]["pmos"]["length_um"])
        core = model_core(record)
        a_target = ratio_for_centre(core, f_if, a)
        side, count = trim(nodes, a_target, c_tot, spec["cr_units"], spec["load_ff"],
                           (side, count) if side else None)
        _check_unit(side, spec["gain_db"])
        _check_area(side, count + spec["cr_units"], spec["gain_db"])
        record = _record(spec, a, c_tot, closed, switches, nodes, side, count, devices, table, lengths)
        a_caps = record["caps"]["a_eff"]
        history.append(a_caps)
        if len(history) > 1 and abs(history[-1] - history[-2]) < A_TOLERANCE:
            break
        nodes = {node: float(value) for node, value in estimate(record).items()}
        if sorted(nodes) != sorted(primitives.NODES):
            raise FixedPointError(f"the parasitic estimate names {sorted(nodes)}, not the core's nodes")
    else:
        raise FixedPointError(f"a does not settle in {passes} passes: " + ", ".join(f"{value:.7f}" for value in history))

    record["fixed_point"] = {"passes": len(history), "a_eff": history}
    # The trim leaves the gm-cell's drawn wiring out until the top cell is
    # drawn: the centre row and the C_R-third fault are judged on the
    # schematic until then, which has no wiring and read 6.25% low at slow
    # with it in (gm-cell report, section 7).
    record["gm_cell"]["wiring_ff"] = mixer_wiring(gm_wiring(record))
    fc = model.centre_hz(model_core(record), f_if)
    a_model = csfilter.solve_ratio_88(fc, fs)
    record["caps"] |= {
        "fc_model_hz":     fc,
        "a_model":         a_model,
        "ratio_error_pct": 100 * ((a_model / (1 - a_model)) / (a / (1 - a)) - 1),
    }
    record["predicted"] = {name: predict(record, name) for name in ("tt", "slow")}
    check_gm_cell(record)
    return record


def mixer_wiring(drawn):
    """Mean of the gm-cell's wiring on M_P and M_N, in fF."""
    try:
        values = [float(drawn[node]) for node in ("M_P", "M_N")]
    except (KeyError, TypeError, ValueError) as error:
        raise FixedPointError(f"the gm-cell wiring estimate has no figure for {error}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise FixedPointError(f"the gm-cell wiring estimate gives {values} fF on M_P and M_N")
    return sum(values) / 2


def check_gm_cell(record):
    """Refuse a design whose slow gain, fast-corner current or slow g_o is out of bounds."""
    gain_slow = record["predicted"]["slow"]["gain_db"]
    if not gain_slow >= SLOW_GAIN_FLOOR_DB:
        raise csfilter.TargetError(f"gain {record['target']['gain_db']:g} dB at tt leaves {gain_slow:.2f} dB "
                                   f"at slow, under {SLOW_GAIN_FLOOR_DB:g} dB")
    current = record["gm_cell"]["fast_ma"]
    if not current <= GM_CELL_BUDGET_MA:
        raise csfilter.TargetError(f"the gm-cell draws {current:.3f} mA at fast, over its "
                                   f"{GM_CELL_BUDGET_MA:g} mA share")
    g_o = record["corners"]["slow"]["g_o_us"]
    if not g_o < G_O_LIMIT_US:
        raise csfilter.TargetError(f"g_o and the CM devices load M_P/M_N with {g_o:.1f} uS at slow, "
                                   f"over {G_O_LIMIT_US:g} uS")


def _record(spec, a, c_tot, closed, switches, nodes, side, count, devices, table, lengths=None):
    """The design record for one pass, the gm-cell sized on its caps."""
    f_if, fs = spec["if_hz"], spec["fs_hz"]
    if side is None:
        unit = ((1 - a) * c_tot - np.mean([nodes[f"R{j}"] for j in range(8)])) / spec["cr_units"]
        if unit <= 0:
            raise csfilter.TargetError(f"gain {spec['gain_db']} dB needs C_R = {(1 - a) * c_tot:.0f} fF, "
                                       f"under the parasitic of its switches and wiring")
        side = primitives.unit_side_um(unit)
        count = round((a * c_tot - np.mean([nodes[f"H{h}"] for h in range(8)]) - spec["load_ff"])
                      / primitives.unit_cap_ff(side))
    unit = primitives.unit_cap_ff(side)
    mean_h = np.mean([nodes[f"H{h}"] for h in range(8)])
    mean_r = np.mean([nodes[f"R{j}"] for j in range(8)])
    ch_total = count * unit + mean_h + spec["load_ff"]
    cr_total = spec["cr_units"] * unit + mean_r
    record = {
        "target": {key: spec[key] for key in ("if_hz", "fs_hz", "gain_db", "kit", "gm_ms")},
        "filter": {"a": a, "ratio": a / (1 - a), "fc_hz": csfilter.centre_88(a, fs)},
        "caps": {
            "c_tot_eff_ff": c_tot,
            "closed_form_c_tot_ff": closed,
            "ch_eff_ff": a * c_tot,
            "cr_eff_ff": (1 - a) * c_tot,
            "unit_side_um": side,
            "unit_ff": unit,
            "cr_units": spec["cr_units"],
            "ch_units": count,
            "load_ff": spec["load_ff"],
            "ch_total_ff": ch_total,
            "cr_total_ff": cr_total,
            "a_eff": ch_total / (ch_total + cr_total),
            "r_share_pct": 100 * mean_r / cr_total,
        },
        "switches": switches,
        "parasitics_ff": {"estimate": "drawn geometry", "nodes": dict(nodes),
                          "R": mean_r, "H": mean_h, "M": 0.5 * (nodes["M_P"] + nodes["M_N"])},
        "corners": {},
    }
    c_m = record["parasitics_ff"]["M"]

    # gm-cell on this pass's caps
    tt, slow = table["tt"], table["slow"]
    settle_tt = settling_fraction(devices, tt, switches, switches["series_ff"], worst=False, fs=fs)
    # sized twice, the second time with the first cell's own output capacitance on M
    output = 0.0
    for _ in range(2):
        core = model.Core(fs=fs, c_h=ch_total * 1e-15, c_r=cr_total * 1e-15, c_m=(c_m + output) * 1e-15,
                          settle=settle_tt, float_s=mixer_float_s(fs))
        try:
            cell, at_tt, at_slow = size_gm_cell(devices, core, f_if, spec["gain_db"], tt, slow, lengths and [lengths],
                                                     table["fast"])
        except csfilter.TargetError:
            if not lengths:
                raise
            cell, at_tt, at_slow = size_gm_cell(devices, core, f_if, spec["gain_db"], tt, slow,
                                                corner_fast=table["fast"])
        bias = gmcell.size_bias(devices, cell, tt.vdd)
        output = gmcell.output_ff(cell, bias)
    side_ua = cell["pmos"]["id_ua"]
    record["bias"] = bias
    record["gm_cell"] = cell | {
        "gm_ms": at_tt["gm"] * 1e3,
        "side_ua": side_ua,
        "fast_ma": (2 * side_ua + bias["current_ua"]) * 1e-3,
        "output_ff": gmcell.output_ff(cell, bias),
        "coupling_area_um2": 2 * (cell["nmos"]["coupling_ff"] + cell["pmos"]["coupling_ff"]) / primitives.MIM_AREA_FF_UM2,
        "bias_allowance_ua": BIAS_ALLOWANCE_UA,
        "divider_db": divider_db(),
    }

    # the corners the model is run at
    for name, figures in (("tt", at_tt), ("slow", at_slow)):
        corner = table[name]
        series = switches["series_ff"] * (1 if corner.cap == "typ" else corners.mim_scale(corner))
        record["corners"][name] = {
            "gm_ms":     figures["gm"] * 1e3,
            "g_o_us":    figures["g_o"] * 1e6,
            "settle":    settling_fraction(devices, corner, switches, series, worst=False, fs=fs),
            "mim_scale": corners.mim_scale(corner),
        }
    return record


def _check_unit(side, gain_db):
    try:
        Unit(side)
    except ValueError as error:
        raise csfilter.TargetError(f"gain {gain_db} dB asks for a {side} um MIM unit: {error}") from None


def _check_area(side, units_per_pair, gain_db):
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


def settle_s(record):
    """Least time a phase pulse must hold a rotation switch on: 5.3 of its time constants at the worst corner."""
    try:
        tau = record["switches"]["rotation"]["tau_ps"]
    except (KeyError, TypeError):
        raise csfilter.TargetError("the record holds no rotation switch time constant") from None
    if not isinstance(tau, (int, float)) or isinstance(tau, bool) or not 0 < tau < math.inf:
        raise csfilter.TargetError(f"rotation switch time constant {tau!r} ps is not a positive number")
    return SETTLING_TAU * tau * 1e-12
