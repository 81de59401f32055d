==========================
csbpf_gm: gm-cell and bias
==========================

1. Design
=========

``csbpf_gm`` holds the inverter pair of the gm-cell, its coupling caps and gate bias, the replica bias from IBIAS, the common-mode loop and the V_CM divider. The circuit and its sizing are described in the csbpf schematic report, sections 1 to 4. The cell is drawn by ``scurel/layout/gm.py`` from the design record and signed off as a cell of its own. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN_P, IN_N
     - input
     - RF input, coupled to the inverter gates by the coupling caps
   * - M_P, M_N
     - output
     - mixer nodes, to the core's mixer switches
   * - IBIAS
     - input
     - 50 uA sunk from the pin
   * - VDD, VSS
     - supply
     - 1.2 V and ground

2. Coupling caps
================

Each inverter gate is coupled from its input pin by a cap_cmim of 16 times the gate's capacitance, so the divider costs 0.53 dB. At the record of commit 55ca048 these are 9 units of 20 um on the NMOS gate and 13 on the PMOS gate of each side, 17,600 um2 of MIM, against the 10,000 um2 that the plan gives the gm-cell, CMFB and bias together.

The size is set by the divider ratio, not by the gate bias. The bias resistors put the high-pass corners at 352 kHz on the NMOS gate and 42 kHz on the PMOS gate (an AC run of the schematic at tt), far below the LO, so neither they nor the gate bias levels can shrink the caps. The ratio also sets a part of the load at the mixer nodes. The gate-drain capacitance of each inverter device moves its gate by C_gd / (C_c + C_gg) of the mixer node's swing, and the device's gm turns this into a conductance of about gm C_gd / (C_c + C_gg) on the node. A smaller coupling cap therefore raises the loss. A shorter NMOS would lower C_gg but raise its gds (schematic report, section 2). The tool was run with smaller ratios, each time sized again to the 12 dB wanted at tt, and ``scurel gm-op`` was run at the six corners (a one-off script at commit 55ca048, 0.01 core-minutes a corner). The table below gives the results.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Units, NMOS / PMOS gate
     - MIM (um2)
     - Divider (dB)
     - Current per side (uA)
     - Gain at slow, model (dB)
     - Loss at fast (uS)
     - Loss at slow_cold (uS)
   * - 16
     - 9 / 13
     - 17,600
     - -0.53
     - 143.7
     - 9.32
     - 134.3
     - 124.8
   * - 12
     - 7 / 10
     - 13,600
     - -0.70
     - 147.8
     - 9.32
     - 144.6
     - 133.3
   * - 10
     - 6 / 8
     - 11,200
     - -0.83
     - 151.3
     - 9.32
     - 156.8
     - 143.9
   * - 8
     - 5 / 7
     - 9,600
     - -1.02
     - 155.8
     - 9.32
     - 167.8
     - 153.0

A ratio of 10 or less misses the 150 uS at fast. A ratio of 12 holds it by 5.4 uS on the schematic, before the extracted wiring and mismatch, and saves 4,000 um2 that the area row does not need (section 3). It would still leave the cell over the plan's 10,000 um2. The ratio therefore stays at 16, and the gm-cell's share of the area is taken from the block's spare. Every ratio meets the gain at slow, because the current is raised to hold the tt gain.

3. Layout
=========

The cell is drawn by ``scurel/layout/gm.py`` from the ``gm_cell`` and ``bias`` entries of the design record. ``make layout`` draws it beside the core and the phase generator (``python -m scurel layout-gm``), and every finger count, finger width, length and MIM unit count is taken from the record. A paired device with an odd finger count is refused. Figure 1 shows the cell drawn from the record of commit bef9a88.

.. figure:: gm_layout.png
   :width: 100%

   Figure 1. ``csbpf_gm`` as made from its GDS by ``make gm-picture``. The N side (IN_N, M_N) is on the left and the P side on the right. The transistor rows are in the middle, the coupling caps of each side beside them and the V_CM filter cap under them.

The two sides are mirror images about the vertical axis x = 0. Devices are drawn in rows, each on its own rail with a substrate or well tie along it. The gate contacts sit above the Activ, and the nets run on Metal2 tracks over the Activ (drains of the matched devices) and above the gate contacts (gates and the bias devices). Each paired device is interdigitated with its partner in units of two fingers around a shared drain, with the sources shared between units and a dummy finger at each end, on the row's rail or, in the sense rows, on the pair's source. The units of the two sides alternate, so each row is its own mirror image with the sides exchanged.

3.1 Rows
--------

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

In the four inverter rows the M_N and M_P drain tracks lie at the two ends of the strips, 2.2 um apart, with a Metal2 shield on the row's own rail between them, tied at every source strip. The Metal4 output buses sit 1.75 and 5.0 um each side of the axis. Without these, the two outputs coupled by 29 fF, which counts twice on each node because the outputs swing against each other. Magic now finds 3.4 fF between them.

3.2 Coupling caps
-----------------

Each side's coupling caps lie on one Metal5 plate, the bottom plate, on the side's input. The units are 20 x 20 um at a pitch of 20.6 um, in 4 rows of 6. The PMOS gate's units fill from the top row down and the NMOS gate's units from the bottom row up, each row from the axis outward, so both reach the inner column, where their top plates leave on TopMetal1. Neighbouring units of one capacitor are joined on TopMetal1, which is kept 0.6 um inside each MIM so that the top plates of the two capacitors are 1.8 um apart. Each top plate drops through TopVia1 and Via4 to a Metal4 column beside the VDD strap, which meets its gate tracks in the rows.

3.3 Pins
--------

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

3.4 Asymmetry
-------------

Every net of a pair that has devices on both sides must cross the axis, and a crossing of two nets cannot be its own mirror image. The crossings are kept at the axis and drawn alike for both nets. In each inverter row the gate tracks change places there, one net stepping across on Metal2 and the other bridging it on Metal3, and SA and SB do the same in the tail row. The output halves cross below the top edge. The bias rows, the divider and the filter cap hold no pair and are not mirrored.

4. Layout check and planted fault
=================================

``make check-layout`` runs the project's matched-row check on the cell after the array check of the core (``python -m scurel check-layout build/gds/csbpf_gm.gds --top csbpf_gm --matched build/spice/csbpf_gm.spice``). It extracts every transistor finger with KLayout, names each one after the schematic device of the same kind, gate and diffusion nets, and finds the following faults: a group whose fingers are not in units of two around a shared drain or whose neighbouring units belong to one device ("finger order"), a matched run without a dummy at either end ("dummy"), and a finger of a pair without its partner's finger at the mirror position ("mirror"). A finger shorted on one net is a dummy, as LVS drops it. The rules and the wording of each finding are listed in the README. On the cell of commit bef9a88 the check reports 0 findings.

The planted fault ``gm_finger_order`` (``tests/faults/gm_finger_order.patch``) makes the third and fourth units of the first inverter NMOS row trade places. Every unit keeps its nets, and ``make check-layout`` must fail with "finger order". On a copy of commit 8c99854 it printed two "finger order" findings (two XMNP units together, then two XMNN units) and eight others. DRC and LVS were not run on the faulted cell.

5. Sign-off
===========

``signoff run signoff/csbpf.toml --only drc,lvs,pex`` at commit 4faf634 passed DRC, LVS and PEX of ``csbpf_gm``, ``csbpf_core`` and ``csbpf_phases`` (LVS 5 s, PEX 12 s, DRC 24 s for the three cells), and LVS matched 35 devices and 7 ports of the gm-cell. The final record, of commit bef9a88, draws the cell in a box of 306.02 x 83.43 um, 25,531 um2, of which the 48 MIM units take 19,200 um2. The three drawn cells of that record take 85,871 um2 by their drawn boxes (core 50,446, phase generator 9,894, gm-cell 25,531), which leaves 64,129 um2 of the area row's 150,000 um2 for the top cell's wiring and spacing.

The gm-cell is over the plan's 10,000 um2 for the gm-cell, CMFB and bias, for the reason of section 2. The area row is judged on the top cell against 150,000 um2.

6. Schematic against extracted
==============================

``make gm-op`` and ``make cm-loop`` run the schematic and the RC netlist that ``signoff extract`` writes (``build/extracted/csbpf_gm.spice``) side by side, and ``make check`` runs both. In the extracted netlist every finger is a device of its own, so the device figures are the sums over the fingers that carry the schematic device's nets. For the loop gain, the gates of every finger of the two CM devices are moved from the CMC wiring to one node, which VLOOP joins back to CMC, so the wire between those gates is left out of the loop. The table below was printed by ``make gm-op cm-loop`` on the record of commit bef9a88 (0.40 core-minutes for the extracted gm-op, 0.46 for the extracted loop gain). The loss limit is 150 uS, no conductance may be negative, and the phase margin must be at least 45 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss (uS), schematic / extracted
     - C added (fF), schematic / extracted
     - I NMOS / PMOS / CM (uA), extracted
     - CM loop gain (dB), schematic / extracted
     - Phase margin (deg), schematic / extracted
   * - tt
     - 114.8 / 118.8
     - 105.3 / 148.2
     - 106.7 / 160.1 / 53.4
     - 23.73 / 23.79
     - 126.3 / 127.0
   * - slow
     - 106.7 / 110.4
     - 110.0 / 152.8
     - 104.5 / 149.0 / 44.6
     - 21.15 / 21.14
     - 134.6 / 134.4
   * - slow_cold
     - 124.8 / 128.8
     - 107.9 / 151.1
     - 96.2 / 145.2 / 49.0
     - 24.16 / 24.23
     - 116.3 / 115.0
   * - fast
     - 134.3 / 138.8
     - 103.2 / 146.5
     - 111.4 / 176.7 / 65.2
     - 24.48 / 24.57
     - 120.4 / 121.8
   * - sf
     - 115.0 / 119.0
     - 105.2 / 148.0
     - 105.2 / 160.7 / 55.5
     - 23.61 / 23.66
     - 129.7 / 130.3
   * - fs
     - 114.6 / 118.6
     - 105.4 / 148.3
     - 108.3 / 159.7 / 51.4
     - 23.79 / 23.85
     - 122.9 / 123.7

The extracted cell loads each mixer node with about 4 uS more than the schematic, and the worst corner stays fast, at 138.8 uS, 11.2 uS under the limit. Every conductance is positive. The drawn wiring adds 43 fF to each mixer node. The bias currents and the CM loop move by under 2% and 1.3 degrees.

The closed-loop CM step is run on the schematic only. On the extracted cell, in a run before the outputs were shielded, the step agreed with the one predicted from its loop gain within 2.19% of the step, but a slow tail of 0.3% put its 1% settling at 66.9 ns against 86.9 ns predicted, outside the 15% that the bench asks. The schematic's step settles in 80.9 ns against 81.3 ns predicted.

7. Capacitance added to the mixer nodes
=======================================

The tool's estimate of what the gm-cell adds to each mixer node is the devices' part from ``gmcell.output_ff`` and the drawn wiring. The wiring is read from the cell drawn in memory by ``parasitics.gm_wiring_ff`` with the extraction rules of the core, and the coupling between M_P and M_N is counted twice, because the outputs swing against each other. On the record of commit bef9a88 the estimate is 104.9 fF of devices and 41.9 fF of wiring, 146.8 fF in all, against 148.2 fF added by the extracted cell in ``make gm-op`` at tt (-0.9%, the band is 10%). ``make gm-op`` fails when the estimate is more than 10% off the extracted cell.

The trim does not yet take the drawn wiring. The centre row, and with it the C_R-third fault, is judged on the schematic until the top cell is drawn, and the schematic holds none of the wiring that the trim would count on. With the wiring in the trim (commit 4faf634), the response bench on the schematic read the centre 4.85% low at tt, 6.25% at slow, 6.04% at slow_cold and 2.80% at fast, so the row failed on the schematic, and the CI run at commit 0a084ea, which had that record, refused the C_R-third fault because the row failed without it. With the extracted capacitance of the core and the gm-cell in place of their schematics (C only, the schematic phase generator, a one-off ``signoff sim`` of each corner at commit 4faf634, 7.0 to 7.6 core-minutes a run), the same record read +0.13% at tt, -1.37% at slow, -1.43% at slow_cold and +2.15% at fast. The same runs with the RC netlists did not finish within signoff's 30 minutes, and the slow_cold one failed its operating point. The record therefore holds the wiring and the centre the model predicts with it (+2.22% at tt on the record of commit bef9a88), and the trim takes it with the top cell, which the design review gives the trim step of finding 16.
