==================================
Charge-sharing core: first landing
==================================

1. Design
=========

The charge-sharing core ``csbpf_core`` holds eight history capacitors (H0 to H7), eight rotating capacitors (R0 to R7), 64 rotation switches and 16 mixer switches. Every capacitor is built from square cap_cmim units with the bottom plate on a Metal5 plane tied to VSS. The switches are lv NMOS at L = 0.13 um. The sizes below come from the design record that ``make design`` writes (``build/csbpf/design.json``) at the default targets, and every generator reads them from there.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - a (eq. 8 at 20 MHz, fs 1.6 GHz)
     - 0.89221
   * - C_tot effective, first cut
     - 4.0 pF
   * - Unit cap_cmim
     - 6.14 um square, 57.5 fF
   * - C_R units / C_H units per node
     - 6 / 59
   * - Rotation switch
     - 13 um (2 fingers of 6.5 um)
   * - Mixer switch
     - 3 um (2 fingers of 1.5 um)
   * - First-cut parasitic estimate (R / H / M node)
     - 86.0 / 105.1 / 26.4 fF

The switch matrix is placed at the origin. Each of its ten rows (M_N, M_P and the eight rotation rows) is one strip of active area in which every R strip is shared by two switches and the two fingers of a switch share their H strip. Each row has its own eight-line phase bus on Metal2. The rotation rows are stacked in the order of the C_R array's ports, so the eight rotating-node routes do not cross. The C_R array (8 by 10 units with the ring) is placed to the right of the matrix and the C_H array (24 by 22 units with the ring) above both. Top plates are taken down beside each unit to Metal4 and Metal3 tracks under the plane. The arrays are joined to the matrix by two channels of the project's own router, and a Metal5 trunk on the left joins every ground.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/csbpf.toml``)
     - Result
   * - drc, lvs, pex of csbpf_core
     - pass (96 devices and 27 ports match)
   * - Planted faults (MIM spacing, phase lines shorted, dummy ring, off centroid)
     - 4 of 4 caught
   * - ``make check-layout``
     - 0 findings; worst centroid offset 0.060 pitches (C_H), 0.000 (C_R)
   * - Area of csbpf_core
     - 53,662 um2

The table above is from ``.ci/run`` on a clean clone of main at the landing of this report, which runs ``make check``.

2. Node capacitance
===================

The capacitance of each node was read from the extracted core (``signoff extract signoff/csbpf.toml csbpf_core``, Magic, RC extraction) by an AC run at 10 MHz with every phase low and every node at 0.3 V (``benches/core_nodes.sp``, run by ``python -m scurel node-report``). The drawn MIM part, from the kit's cap_cmim model, is subtracted to give the parasitic. The wiring column is the sum of the extracted C elements that touch the node. The rest of the parasitic is the switch junctions and overlaps, which the device models carry.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - MIM (fF)
     - Parasitic (fF)
     - Tool estimate (fF)
     - Wiring (fF)
   * - R0, R1
     - 453.5
     - 345.2
     - 108.3
     - 86.0
     - 37.0 to 37.1
   * - R2, R3
     - 451.4 to 451.5
     - 345.2
     - 106.2 to 106.3
     - 86.0
     - 35.0 to 35.1
   * - R4, R5
     - 448.9 to 449.5
     - 345.2
     - 103.8 to 104.3
     - 86.0
     - 32.5 to 33.1
   * - R6, R7
     - 446.8 to 446.9
     - 345.2
     - 101.6 to 101.7
     - 86.0
     - 30.4
   * - H0 to H7
     - 3645.7 to 3668.5
     - 3394.4
     - 251.3 to 274.1
     - 105.1
     - 179.5 to 202.5
   * - M_P, M_N
     - 21.7, 20.8
     - 0
     - 21.7, 20.8
     - 26.4
     - 5.1, 4.3

These figures are from ``make core-report`` on commit ec83378. The results against the plan are as follows.

* The parasitic on each R node is 101.6 to 108.3 fF, which is 23.6 to 25.1% of the effective C_R of 431 fF. The plan's target of under 20% is missed. The switch devices alone give about 71 fF (16.5%), in line with the plan's 60 to 90 fF of off-switch drains, so the 20% target leaves only 15 fF for all wiring. The matrix contributes 14 fF (11.7 fF of it is Metal1 sidewall between the R and H strips of each switch), the C_R array 15 to 21 fF, and the channel the rest.
* The R nodes differ by 6.8 fF (1.5% of C_R), because the links inside the C_R array are longer for the outer column pairs (R0, R1) than for the inner ones (R6, R7).
* The M nodes carry 20.8 and 21.7 fF, under the plan's 60 fF.
* The first-cut estimate is low by 16 to 22 fF on the R nodes and by 146 to 169 fF on the H nodes, because it takes a fixed wiring guess (15 and 30 fF). The H wiring is mostly the Metal3 and Metal4 tracks under the C_H plane (about 145 fF per node inside the array). Adjacent history nodes are coupled by up to 21 fF (H0 to H1), which is 0.6% of C_H. With these figures and the 50 fF bench load, a = 0.8918 and eq. 8 puts the centre at 20.07 MHz (+0.37%), against +0.52% from the first-cut estimate. The errors on the R and H nodes largely cancel in the ratio, so this agreement says little about the estimate, and C_tot is 4.16 pF instead of 4.0 pF. The estimate from the drawn geometry and the fixed-point iteration are still open (``scurel:review:parasitic_iteration``).

The AC figures were checked in two ways. For R0, the wiring (37.1 fF) plus eight off switches at the 8.89 fF of a single-switch AC run (``benches/off_switch_drain.sp``, 71.1 fF) gives 108.2 fF, against 108.3 fF from the node bench. The node bench itself is held by a test to a stand-in netlist of known capacitors, coupling capacitors included. The MIM part follows the kit's model (1.5 fF/um2 and 0.04 fF/um), which a test holds to a hand value.

3. Simulation time
==================

A 200 ns transient of the extracted core was run with ideal phases (625 ps slots, 40 ps gap, 20 ps edges), an ideal differential current of 30 uA peak per side at 180 MHz into M_P and M_N, one thread and ``.options klu`` (``benches/core_transient.sp``, run by ``make core-report``). The same deck was run on the plain schematic and on an extraction with capacitance only, for comparison.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Elements
     - Wall time for 200 ns (s)
     - H0 - H4 from 100 to 200 ns (mV p-p)
   * - Extracted, RC (the signed-off view)
     - 812 devices, 4,523 R, 1,344 C
     - 521
     - 162.8
   * - Extracted, C only
     - 812 devices, 336 C
     - 99
     - 158.5
   * - Schematic
     - 96 devices
     - 42
     - 171.1

The RC row is from ``make core-report`` on commit ec83378. An earlier run of the same deck on commit a0b19fd, whose layout differed only by a 0.3 um shift of the arrays, took 446 s and gave 162.8 mV, so the wall time varies by about 15% between runs on this machine. The other two rows are from one-off runs of the same deck, the C-only one on an extraction of the layout before that shift. With the RC network, 86% of the run time goes into factoring the matrix (measured on a 5 ns run, 6.6 of 11.3 s).

The output agrees with the ideal-filter gain expression 0.245 gm Ts / (C_tot (1 - |p|)). Taking gm v_in as the 60 uA difference of the two side currents, with C_tot = 4.12 pF and |p| = 0.971 from the extracted capacitances, it gives 154 mV p-p against 162.8 mV simulated.

The plan budgets 2 core-minutes for a response run of the whole block. The core alone, with the RC extraction that it is signed off with, takes 7.4 to 8.7 core-minutes for the same 200 ns, so 12 response runs would need at least 89 core-minutes against the 24 that are budgeted. The CI budget does not close with this view. A capacitance-only extraction of the core brings the core to 1.7 minutes, which still leaves little for the gm-cell and the phase generator. The choice (a lighter view of the arrays for the benches, shorter runs, or fewer corners in CI) belongs to the issue that adds the response bench.

4. Not covered here
===================

No bench of the specification runs on this core yet, and the top cell ``csbpf`` is not drawn, so every binding row stays in ``signoff/pending``. The stretch rows are printed by ``signoff`` as not measured. The KLU against Sparse comparison of finding 3 has not been run.
