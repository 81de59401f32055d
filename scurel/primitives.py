# ----------------------------------------------------------------------
# primitives.py   MIM unit, switch drain, one MOS at a gm/ID, core nodes
# ----------------------------------------------------------------------
#
# Nothing from the package is imported here, to avoid an import circle
# through gmcell, parasitics and sizing.

import math

# ---------------------------------------------------------------- core nodes

# Every node of the core, as the drawing labels it and the record keys it
NODES = [f"R{j}" for j in range(8)] + [f"H{h}" for h in range(8)] + ["M_P", "M_N"]

# ---------------------------------------------------------------- MIM unit

MIM_AREA_FF_UM2      = 1.5      # cap_cmim, kit model
MIM_PERIMETER_FF_UM  = 0.04


def unit_cap_ff(side_um, area_scale=1.0):
    return MIM_AREA_FF_UM2 * area_scale * side_um ** 2 + 4 * MIM_PERIMETER_FF_UM * side_um


def unit_side_um(cap_ff):
    """Side of a square MIM with capacitance cap_ff, on the 0.01 um grid."""
    a, b, c = MIM_AREA_FF_UM2, 4 * MIM_PERIMETER_FF_UM, -cap_ff
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side, 2)


# ---------------------------------------------------------------- switch drain

# Off lv NMOS at 0.3 V, tt, from an ngspice AC run of a 13 um, 2-finger
# switch (doc/reports/core.rst): edge part per um of width, and the
# junction part per um2 of diffusion.
DRAIN_EDGE_FF_UM     = 0.514
DRAIN_AREA_FF_UM2    = 0.89
STRIP_UM             = 0.38     # contacted diffusion between two gates


def switch_drain_ff(width_um, fingers):
    """Capacitance on one side of a device, its strips counted from the finger count.

    An odd count puts one more strip on the drain than on the source.
    """
    strip_area = width_um / fingers * STRIP_UM * math.ceil(fingers / 2)
    return DRAIN_EDGE_FF_UM * width_um + DRAIN_AREA_FF_UM2 * strip_area


# ---------------------------------------------------------------- one MOS

def device_at(table, gm_id, current_ua, length, vds):
    """One device at a gm/ID, in fingers as wide as the table's own.

    The kit's model moves ID/W by 17% between 2.5 and 5 um fingers and leaves
    its range for a single wide finger, so the table's finger width is kept.
    """
    vgs = table.vgs_at("gm_id", gm_id, length, vds)
    width = round(current_ua * 1e-6 / table.value("id_w", length, vds, vgs), 2)
    fingers = max(1, round(width / table.finger_um))
    return {"w_um": width, "fingers": fingers, "length_um": length, "id_ua": current_ua, "vgs": vgs,
            "gm_id": gm_id, "cgg_ff": table.value("cgg_w", length, vds, vgs) * width * 1e15}
