# ----------------------------------------------------------------------
# gmcell.py   Bias, CM loop and output load of the gm-cell
# ----------------------------------------------------------------------

import math

from . import primitives

# ---------------------------------------------------------------- choices

REFERENCE_UA      = 50.0     # sunk from IBIAS by the outside
MIRROR_LENGTH_UM  = 1.0
MIRROR_GM_ID      = 10.0     # 1/V, every current mirror
REPLICA_SHARE     = 1 / 8    # replica current over the inverter device's own
TAIL_UA           = 20.0     # each of the two CM sense pairs
SENSE_GM_ID       = 15.0     # 1/V, CM sense PMOS
SENSE_LENGTH_UM   = 0.26
MIRRORED_SHARE    = 0.75     # of the X-side current, copied onto the CM control node
DIVIDER_W_UM      = 2.0      # V_CM divider, four diode PMOS
DIVIDER_L_UM      = 2.0
PSEUDO_W_UM       = 0.3      # gate bias resistors
PSEUDO_L_UM       = 5.0
COUPLING_SIDE_UM  = 20.0     # MIM unit of the input coupling caps
FILTER_UNITS      = 2        # MIM units on V_CM
V_CM_FRACTION     = 0.25

# Output capacitance of a saturated device per um of width at tt, drain
# junction and gate-drain overlap together, from an ngspice AC run of the
# sized devices (doc/reports/schematic.rst).
OUTPUT_FF_UM = {"nmos": 0.63, "pmos": 0.45}


class BiasError(ValueError):
    """A bias device that the tables cannot size."""


def _sized(table, gm_id, current_ua, length_um, vds):
    try:
        return primitives.device_at(table, gm_id, current_ua, length_um, vds)
    except Exception as error:
        raise BiasError(f"no device at gm/ID {gm_id:g}, {current_ua:g} uA, L {length_um:g} um: {error}") from None


def paired(device, finger_um):
    """The device in an even number of fingers near the tables' width.

    The two sides' devices are interdigitated in pairs of fingers that
    share their drain, so each takes an even count.
    """
    fingers = 2 * max(1, round(device["w_um"] / finger_um / 2))
    return device | {"fingers": fingers}


def _copy(device, current_ua):
    """A device at the current density of `device`, in fingers as wide as its own."""
    width = round(device["w_um"] * current_ua / device["id_ua"], 2)
    finger = device["w_um"] / device["fingers"]
    return {"w_um": width, "fingers": max(1, round(width / finger)), "length_um": device["length_um"],
            "id_ua": current_ua}


def _replica(table, device, vds):
    """Diode-connected copy of an inverter device at REPLICA_SHARE of its current.

    The diode sits at VDS = VGS, not at the inverter's own VDS, so its width
    is scaled by the ratio of the two current densities from the table.
    """
    vgs, length = device["vgs"], device["length_um"]
    ratio = table.value("id_w", length, vds, vgs) / table.value("id_w", length, vgs, vgs)
    replica = _copy(device, device["id_ua"] * REPLICA_SHARE * ratio)
    return replica | {"id_ua": device["id_ua"] * REPLICA_SHARE, "vgs": vgs}


def size_bias(devices, cell, vdd=1.2):
    """Every bias, CM loop and divider device for a sized inverter pair, at tt."""
    nmos, pmos = devices.table("nmos", "tt"), devices.table("pmos", "tt")
    v_cm = V_CM_FRACTION * vdd

    reference = _sized(pmos, MIRROR_GM_ID, REFERENCE_UA, MIRROR_LENGTH_UM, 0.5)
    replica_n = _replica(nmos, cell["nmos"], v_cm)
    replica_p = _replica(pmos, cell["pmos"], vdd - v_cm)
    sink = _sized(nmos, MIRROR_GM_ID, replica_p["id_ua"], MIRROR_LENGTH_UM, 0.3)

    sense = paired(_sized(pmos, SENSE_GM_ID, TAIL_UA / 2, SENSE_LENGTH_UM, 0.4), pmos.finger_um)
    diode_x = _sized(nmos, MIRROR_GM_ID, TAIL_UA, MIRROR_LENGTH_UM, 0.4)
    mirrored = _copy(diode_x, TAIL_UA * MIRRORED_SHARE)
    diode_y = _copy(cell["cm"], TAIL_UA * (1 - MIRRORED_SHARE))

    def mirror_out(current_ua):
        return _copy(reference, current_ua)

    bias = {
        "reference": reference,
        "to_replica_n": mirror_out(replica_n["id_ua"]),
        "to_sink": mirror_out(replica_p["id_ua"]),
        "tail": paired(mirror_out(TAIL_UA), pmos.finger_um),
        "replica_n": replica_n,
        "replica_p": replica_p,
        "sink": sink,
        "sense": sense,
        "diode_x": diode_x,
        "mirrored": mirrored,
        "diode_y": diode_y,
        "divider": {"w_um": DIVIDER_W_UM, "length_um": DIVIDER_L_UM, "fingers": 1},
        "pseudo": {"w_um": PSEUDO_W_UM, "length_um": PSEUDO_L_UM, "fingers": 1},
    }
    currents = REFERENCE_UA + replica_n["id_ua"] + 2 * replica_p["id_ua"] + 2 * TAIL_UA
    return bias | {"current_ua": currents, "coupling": coupling_units(cell), "filter_units": FILTER_UNITS,
                   "coupling_side_um": COUPLING_SIDE_UM}


def coupling_units(cell):
    """MIM units of the coupling caps on the NMOS and on the PMOS gate."""
    unit = primitives.unit_cap_ff(COUPLING_SIDE_UM)
    return {part: max(1, round(cell[part]["coupling_ff"] / unit)) for part in ("nmos", "pmos")}


def output_ff(cell, bias):
    """Capacitance the gm-cell adds to each mixer node, in fF."""
    devices = (OUTPUT_FF_UM["nmos"] * (cell["nmos"]["w_um"] + cell["cm"]["w_um"])
               + OUTPUT_FF_UM["pmos"] * cell["pmos"]["w_um"])
    return devices + bias["sense"]["cgg_ff"]
