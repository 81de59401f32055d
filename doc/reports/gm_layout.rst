================
gm-cell layout
================

1. Design
=========

The gm-cell is drawn as the cell ``csbpf_gm`` by ``scurel/layout/gm.py`` from the ``gm_cell`` and ``bias`` entries of the design record. ``make layout`` draws it beside the core and the phase generator (``python -m scurel layout-gm``), and every finger count, finger width, length and MIM unit count is taken from the record. A paired device with an odd finger count is refused. Figure 1 shows the cell drawn from the record of commit 633bb76.

.. figure:: gm_layout.png
   :width: 100%

   Figure 1. ``csbpf_gm`` as made from its GDS by ``make gm-picture``. The N side (IN_N, M_N) is on the left and the P side on the right. The transistor rows are in the middle, the coupling caps of each side beside them and the V_CM filter cap under them.

The two sides are mirror images about the vertical axis x = 0. Devices are drawn in rows, each on its own rail with a substrate or well tie along it. The gate contacts sit above the Activ, and the nets run on Metal2 tracks over the Activ (drains of the matched devices) and above the gate contacts (gates and the bias devices). Each paired device is interdigitated with its partner in units of two fingers around a shared drain, with the sources shared between units and a dummy finger on the row's rail at each end. The units of the two sides alternate, so each row is its own mirror image with the sides exchanged.

2. Rows
=======

The rows are listed below, from the bottom. Every row is centred on the axis.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Wiring
   * - Filter cap
     - XCV, two MIM units on a VSS plate of Metal5
     - The top plate rises to the VCM riser, the plate runs to the right VSS strap.
   * - Divider
     - XMV3 to XMV0, each in an NWell of its own on its own source
     - T3 and T2 are joined inside the row.
   * - Bias NMOS
     - XMDY, XMMY, XMDX, XMRN, XMSD, XMSK
     - Tracks above the gate contacts.
   * - Bias PMOS
     - XMBN, XMREF, XMBS, XMRP
     - Tracks above the gate contacts.
   * - Tails
     - XMBB and XMBA alternating in 2-finger units, XRPN and XRPP at the ends
     - SB and SA over the Activ, IBIAS above.
   * - Sense
     - XMS4 and XMS3 on SB (left), their mirror XMS1 and XMS2 on SA (right), one NWell each
     - CMX and CMC over the Activ, M_N, M_P and VCM above.
   * - CM
     - XMCN (left) and XMCP (right), XRNN and XRNP at the ends
     - CMC above.
   * - Inverter NMOS
     - XMNN and XMNP alternating, in two rows
     - M_N and M_P over the Activ, GN_N and GN_P above.
   * - Inverter PMOS
     - XMPN and XMPP alternating, in two rows
     - M_N and M_P over the Activ, GP_N and GP_P above.

Each side's half of M_N and M_P rises on a Metal4 bus beside the axis, with the inner buses from the sense row and the outer ones from the lowest inverter row. Below the top edge the halves are joined on Metal3, M_N under M_P, and the pins leave as the core's mixer switches take them. Nets between rows rise on Metal3 in columns 2.5 to 6.5 um from the axis, the pairs SA/SB, VGN and VGP at mirrored columns, and IBIAS at the left of the filter cap. A VSS and a VDD strap on Metal3 at each end of the rows join every rail.

3. Coupling caps
================

Each side's coupling caps lie on one Metal5 plate, the bottom plate, on the side's input. The units are 20 x 20 um at a pitch of 20.6 um, in 4 rows of 6. The PMOS gate's units fill from the top row down and the NMOS gate's units from the bottom row up, each row from the axis outward, so both reach the inner column, where their top plates leave on TopMetal1. Neighbouring units of one capacitor are joined on TopMetal1, which is kept 0.6 um inside each MIM so that the top plates of the two capacitors are 1.8 um apart. Each top plate drops through TopVia1 and Via4 to a Metal4 column beside the VDD strap, which meets its gate tracks in the rows.

4. Pins
=======

The pins are listed below. Each is drawn on metal with its pin shape and text, in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - M_N
     - Metal2
     - Top edge, 0.5 um wide, from x = -0.7 to -0.2 um
   * - M_P
     - Metal3
     - Top edge, 0.5 um wide, from x = 0.2 to 0.7 um
   * - IN_N, IN_P
     - Metal5
     - Bottom edge, at the inner corner of the left and right cap plate
   * - IBIAS
     - Metal3
     - Bottom edge, left of the filter cap
   * - VSS, VDD
     - Metal3
     - Bottom edge, on the left straps; the right straps carry the same nets

The internal nets GN_P, GN_N, GP_P, GP_N, SA, SB, CMX, CMC, VCM, VGN, VGP, SNK, T2 and T3 are labelled with text on Metal2 (10/25) on one of their tracks.

5. Asymmetry
============

Every net of a pair that has devices on both sides must cross the axis, and a crossing of two nets cannot be its own mirror image. The crossings are kept at the axis and drawn alike for both nets. In each inverter row the gate tracks change places there, one net stepping across on Metal2 and the other bridging it on Metal3, and SA and SB do the same in the tail row. The output halves cross below the top edge. The bias rows, the divider and the filter cap hold no pair and are not mirrored.

6. Sign-off
===========

The drawn checks of ``signoff run signoff/csbpf.toml --only drc,lvs,pex`` pass for ``csbpf_gm``, with no DRC violation, 35 devices and 7 ports matched, and 656 fF of wiring in 1,462 resistors. The drawn box is 309.54 x 83.59 um (25,874 um2), of which the MIM units take 19,200 um2.
