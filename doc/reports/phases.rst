=====================================
Release 2: latch-ring phase generator
=====================================

1. Design
=========

The phase generator turns CK and CKB (800 MHz, differential) into the eight phases P0 to P7 that drive the gates of the core's rotation and mixer switches. Each phase is high for one 625 ps slot of the 1.6 GHz step rate, once per 5 ns LO period, and two adjacent phases are never high together. The generator is drawn by the tool from ``templates/csbpf_phases.spice.j2`` into the schematic of the top cell ``csbpf`` (``build/spice/csbpf.spice``), which holds the core and the generator. Every device is an sg13_lv_nmos or sg13_lv_pmos at L 0.13 um, and no ideal element is used. The gm-cell is not drawn yet, so IN_P and IN_N are the mixer nodes M_P and M_N of the core until then, and IBIAS is left open.

The circuit has the following parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
   * - Clock buffers
     - Two inverters on each of CK and CKB give CKI and CKBI. Both edges of each buffer pass one rising and one falling inverter output, so the crossing of CKI and CKBI follows that of CK and CKB.
   * - Latch ring
     - Eight C2MOS latches in a ring. Stage k is transparent while CKI (even k) or CKBI (odd k) is high. Each latch has an input clocked inverter that drives its node X_k, an output gate L_k = NOR(X_k, RING), and a clocked keeper that closes the loop while the latch is opaque. Stage 7 has a NAND with RINGN in place of the NOR, so reset sets it and clears every other stage, which leaves exactly one token in the ring. The token moves one stage per slot, so L_k is high for two slots.
   * - Phase gates
     - P_k is the inverse of NAND3(L_k, X_(k+1), EN). It rises when stage k takes the token and falls when stage k+1 does. Both edges of a pair therefore come from the same CK edge, and the gap is the time that stage k+1 takes from X_(k+1) falling to L_(k+1) rising, plus the difference of the phase gate's fall and rise and of the driver's rise and fall.
   * - Reset synchroniser
     - Three flip-flops on CKI, cleared at once by RSTB low. RING, which clears stages 0 to 6, falls half a CK period before the ring leaves reset, from an inverter on the second flop's master, while stage 0 is opaque. RINGN, which sets stage 7, rises just after the next rising CK edge, while stage 7 holds its token and stage 0 is open. With RING taken from RINGN, as first drawn, RING fell 537 ps after RINGN on the extracted generator at slow_cold, after stage 0 had closed, and the ring never started (section 8). EN follows one CK period later, on a slot boundary, so that no phase gate passes a part of a slot. RSTB also clears EN directly through a NAND2, because through the flop alone EN took 300 ps at slow to fall, and a pulse that began after RSTB fell lasted until 700 ps after it.
   * - Drivers
     - An odd chain of inverters for each line, sized by the tool from the line's load (section 2). Five stages of effort 2 are used, because the edges of a chain of effort 3 took 90 ps of the narrowest pulse at slow_cold (section 3).

A phase gate of L_k and stage k's own clock was considered and not used, because that clock opens stage k again two slots later while L_k is still high, which would give a short pulse on every phase once per LO period. It was not simulated.

2. Sizes
========

The cell sizes are fixed in ``scurel/phases.py``. The driver chain is sized by ``make phases`` (``python -m scurel phases``) for the largest line load, which is the sum of the switch gates on the line, the wiring of that line in the drawn core, and 40 fF for the routes from the generator to the core, which are not drawn yet. Each line carries eight rotation switches of 12.14 um and two mixer switches of 2.6 um, 102.3 um of gate in all, at the tt table's Cgg/W of 1.79 fF/um at VGS = VDD (182.9 fF). The rotation switch is sized for the pulse that the generator delivers (section 3). The wiring comes from the parasitic estimate of the drawn core. The estimate and Magic's RC extraction of the same core (``signoff extract signoff/csbpf.toml csbpf_core`` at commit 1fe5a08) are compared in the table below. ``tests/test_phases.py`` holds the estimate within 20% of a stored extraction (``tests/cases/core_phase_lines.json``, made by ``tests/cases/make_core_parasitic.py --phase-lines`` at commit a5a0c69, where the switches were 9.54 um).

.. list-table::
   :header-rows: 1

   * - Line
     - P0
     - P1
     - P2
     - P3
     - P4
     - P5
     - P6
     - P7
   * - Estimate (fF)
     - 62.6
     - 85.7
     - 83.3
     - 79.8
     - 75.1
     - 72.8
     - 70.8
     - 54.0
   * - Extraction (fF)
     - 54.5
     - 77.0
     - 74.7
     - 71.2
     - 66.6
     - 64.4
     - 62.4
     - 46.0
   * - Line load, estimate (fF)
     - 285.5
     - 308.6
     - 306.2
     - 302.7
     - 298.0
     - 295.7
     - 293.7
     - 276.9
   * - Line load, extraction (fF)
     - 277.4
     - 299.9
     - 297.6
     - 294.1
     - 289.5
     - 287.3
     - 285.3
     - 268.9

The estimate reads 11 to 17% high, so the driver is sized on the safe side. The lines are not alike. P0 and P7 run to the ends of the switch matrix's trunks and carry 23 to 31 fF less than P1, so the pairs P6 to P7 and P7 to P0 see unequal loads. The sizes written by ``make phases`` at commit 1fe5a08 are given below (widths in um, NMOS / PMOS, every length 0.13 um).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Note
   * - Latch input clocked inverter
     - 2.0 / 4.0
     - two devices in series on each side
   * - Latch NOR
     - 1.2 / 4.5
     - the NOR rise sets most of the gap
   * - Stage 7 NAND
     - 2.0 / 2.25
     - pull-up matched to the NOR rise
   * - Keeper
     - 0.5 / 0.5
     -
   * - Phase gate NAND3
     - 3.0 / 2.0
     -
   * - Clock buffer, first and second stage
     - 2.0 / 4.0, 8.0 / 16.0
     -
   * - Reset inverters, EN inverter
     - 2.0 / 4.0
     -
   * - EN NAND2
     - 2.0 / 2.0
     -
   * - Driver stages 1 to 5
     - 2.0 / 4.0, 3.99 / 7.98, 7.96 / 15.92, 15.89 / 31.77, 31.7 / 63.4
     - stage effort 2.00 into 308.6 fF

The first design used cells of half these widths. It met every corner at nominal, but six mismatch samples at tt spread the gap from 14.1 to 26.5 ps against 28.7 ps nominal. With the three-stage driver of that time the six samples spread under 2 ps. With the five-stage driver above they give 24.71 to 30.96 ps against 33.72 ps nominal at tt (section 4).

3. Pulse width
==============

A phase pulse must hold each rotation switch on long enough for the charge sharing to settle. The sizing allows 5.3 time constants at the worse slow corner, and the settling time constant is R_on times the series capacitance C_H C_R / (C_H + C_R). The switch is taken as on while its gate is above 0.9 VDD, because below that level its overdrive, and its conductance, fall off quickly at the 0.29 V common mode of the slow corners. The pulse check of ``scurel/measure.py`` therefore holds every pulse in its window to a width at VDD/2 of at least 5.3 time constants (``sizing.settle_s``, from the record) plus the pulse's own edges between VDD/2 and 0.9 VDD. A pulse that never reaches 0.9 VDD fails. The widest pulse stays at Ts + 100 ps, and a dead, stalled or doubled ring still fails on its pulse count or spacing before any width is judged. The same rule finds the first full set in the start-up bench.

The sizing used to allow the whole CK slot less a 40 ps gap, 560 ps at 48% duty, and no edges. The generator delivers far less. At slow_cold with CK at 48% its narrowest pulse was 534.8 ps wide at VDD/2, and the least time a pulse spent above 0.9 VDD was 438.8 ps (three-stage driver, 328.3 fF lines), 4.2 time constants of the 9.54 um switch. The sizing now allows the narrow slot (600 ps) less 70 ps of gap and 90 ps of edges at the slow corners, 440 ps in all, and sizes the switch for 5.3 time constants in it. The switch grows from 9.54 to 12.14 um (214 ohm at slow_cold, a time constant of 83.0 ps, a settling time of 439.7 ps), and the rotating-node parasitic from 84 to 101 fF, 24.4% of C_R against the 20% that the plan aims for.

A switch of 13.35 um, sized for 400 ps, was tried first. On the schematic it moved the centre to -3.91% at tt and -5.47% at slow, and the common mode at slow_cold had not settled when the window opened. At 12.14 um the centre reads -3.13% at tt, -4.75% at slow, -4.58% at slow_cold and -1.18% at fast (``signoff sim signoff/csbpf.toml response --schematic`` at each corner, at commit 1fe5a08). The schematic has no wiring on the rotating and history nodes, which the trim counts, and its junctions are the kit's defaults. With the 13.35 um switch an AC run of ``benches/core_nodes.sp`` on the schematic core gave 73 fF of parasitic on R0 against 109 fF in the estimate, so these figures read low, and the centre is judged on the extracted block.

The edges were cut with a longer driver chain. The table below gives single runs of the phase bench (``benches/phases.sp``, section 5) at the record's line loads with the 12.14 um switch. The five-stage chain gains 34 ps of full-on time at slow_cold over the three-stage chain of effort 3.23 at no cost in gap at fast, for 31% more supply current. A narrower or longer NOR PMOS adds 2 ps of gap at fast for 10 to 24 ps of full-on time at slow_cold, so no delay was added to the gap path.

.. list-table::
   :header-rows: 1

   * - Variant
     - Gap at fast (ps)
     - Full-on at slow_cold (ps)
     - Supply at fast (mA)
   * - Five stages, effort 2.0 (used)
     - 24.15
     - 473.4
     - 2.093
   * - Same, NOR PMOS 4.0 um
     - 26.12
     - 463.7
     - 2.091
   * - Same, NOR PMOS 3.5 um
     - 26.14
     - 450.7
     - 2.089
   * - Same, NOR 1.66 / 6.2 um at L 0.18 um
     - 26.12
     - 449.2
     - 2.115

A first batch on the 13.35 um record (328.3 fF lines) compared the chains: three stages of effort 3.23 gave 23.89 ps at fast and 438.8 ps at slow_cold, a first stage of 3 um gave 21.56 and 457.3 ps, one of 4 um 20.70 and 466.1 ps, and five stages of effort 2.02 gave 24.12 and 472.7 ps. The runs were made by scripts outside the repository that call ``scurel.phasebench.run`` on variants of the record, and are not repeatable from the repository.

4. Phase and supply figures
===========================

The response bench of the csbpf schematic report (section 5 there) reads the phase rows on the schematic of ``csbpf``, over three LO periods at 52% CK duty and over the 50 ns window at 48%, at the far end of each phase line (the core's gate pins in the schematic). The pulse check of section 3 runs first, so a dead, stalled or doubled ring, or a pulse too narrow to settle a rotation switch, prints no figure. The supply current is the mean current from VDD over the window, gm-cell and bias included. The figures below are those of the ``signoff run`` inside ``.ci/run`` on a clean clone at commit d3c143b, held to two cores. The overlap was 0 ps in every run.

.. list-table::
   :header-rows: 1

   * - Corner or sample
     - Gap (ps)
     - Supply (mA)
   * - tt
     - 33.72
     - 2.00
   * - slow
     - 52.10
     - 1.76
   * - slow_cold
     - 59.38
     - 1.76
   * - fast
     - 22.47
     - 2.28
   * - sf
     - 32.37
     - 2.00
   * - fs
     - 35.34
     - 2.00
   * - tt, samples 1 to 6
     - 28.43, 30.96, 24.71, 29.51, 30.45, 29.43
     - 2.00 to 2.02

The specification's limits are a gap of at least 10 ps, an overlap of at most 0 ps and a supply current of at most 8 mA. The gap is least at fast, where the gate delays are shortest, and the pulse is narrowest at slow_cold with CK at 48%.

5. Mismatch at fast and slow_cold
=================================

signoff draws mismatch at tt only, but the gap is thinnest at fast and the pulse narrowest at slow_cold. The phase bench (``benches/phases.sp``, run by ``scurel/phasebench.py``) therefore runs the generator alone at those corners with 30 fixed seeds each (1 to 30), the kit's mismatch sections and ``.option seed``. Each line carries its own load. CK runs at 52% for 17 periods and at 48% after, and the figures are read over two LO periods at each duty, from 10.5 and from 25.5 ns. The steps are those of the response bench's reference (5 ps ceiling, reltol 1e-3, KLU). Each seed is one die, so its least gap over the eight pairs and its least full-on time are its figures, and each corner is judged at the mean less three sigma of those figures over the seeds. The design keeps 15 ps of gap there, against the 10 ps of the specification, and full-on time of at least the settling time (section 3). ``make phase-mismatch`` runs the 60 seeds on the extracted generator with the extracted core's line loads (section 10). The run on the schematic with the record's line loads is given below (``scurel phase-mismatch`` at commit 1fe5a08, five runs at a time, 8.5 minutes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gap per die, mean / sigma (ps)
     - At 3 sigma (ps)
     - Least die (ps)
     - Full-on, mean / sigma (ps)
     - At 3 sigma (ps)
     - Core-minutes
   * - fast
     - 20.86 / 1.01
     - 17.82
     - 18.56
     - 541.2 / 1.98
     - 535.3
     - 19.4
   * - slow_cold
     - 54.87 / 2.80
     - 46.47
     - 49.62
     - 466.2 / 5.35
     - 450.1
     - 21.0

The gap at fast holds 2.8 ps over the 15 ps kept, and the full-on time at slow_cold 10.4 ps over the 439.7 ps of settling. In the same run the gap of one pair at fast had a sigma of 2.2 to 3.1 ps over the seeds, and the least of the eight pairs per die a sigma of 1.0 ps, with its mean 3.3 ps under the nominal gap of 24.15 ps. The review's estimate of 11.5 ps lay 3.6 sigmas of one pair under its nominal of 22.6 ps. The kit's mismatch holds a length sigma of 2 nm that does not shrink with width, so the wide devices of the drivers do not average it out.

The same judgement on the extracted generator, with the extracted core's line loads, was run at fast (``scurel phase-mismatch --generator build/extracted/csbpf_phases.spice --core build/extracted/csbpf_core.spice --corners fast --seeds 30``, the command of ``make phase-mismatch`` at one corner, at commit d1e77f6, six runs at a time, 37.5 minutes). It gave a least gap per die of 48.02 ps in the mean with a sigma of 1.22 ps, 44.35 ps at 3 sigma and 45.28 ps for the least die, and a full-on time of 465.5 ps in the mean, 459.0 ps at 3 sigma, in 220 core-minutes. The drawn wiring doubles the gap (section 10.1), so the 15 ps kept holds with room at fast. The run at slow_cold was not made, because the extracted generator's pulses there miss the settling time already without mismatch (355.3 ps against 439.7 ps, section 10.1), so every die would miss.

6. Gap at the gate taps
=======================

The response bench reads the gap at the labelled end of each phase line. The tap bench (``benches/phase_taps.sp``, ``scurel.phasebench.run_taps``) drives the extracted core's phase lines (Magic's RC netlist from ``signoff extract``) from the schematic generator, with the history and mixer nodes held at VDD/4 and 40 fF of route allowance on each line. It reads every gate tap and takes each handover of a node from one switch to the next (80 switches, 144 handovers, from the device list of the extraction), from the later fall of the first switch's fingers to the earlier rise of the second's. The runs at commit 1fe5a08 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap at the labelled ends (ps)
     - Least gap at the taps (ps)
     - Handover
     - Core-minutes
   * - tt
     - 34.91
     - 33.95
     - H1, from R2 to R1
     - 2.0
   * - fast
     - 23.64
     - 22.41
     - H1, from R2 to R1
     - 1.8
   * - slow_cold
     - 60.84
     - 59.96
     - H1, from R2 to R1
     - 1.9

The taps read 0.9 to 1.2 ps under the labelled ends. The response bench still reads the labelled ends, so the row ``far_gate_gap`` stays open until the top cell is read at its far taps.

7. Checks of the figures
========================

The gap is held against a hand calculation in ``scurel/gap.py``. Each of the five delays that make up the gap is taken as ln2 R C, with R averaged from the gm/ID tables over the output swing (devices in series add), C from the tables' gate capacitance and the kit's drain figures, and an input-slope term. The result does not meet the 20% asked for, as shown below (``tests/test_gap.py`` at commit a5a0c69, where the comparison is a listed miss).

.. list-table::
   :header-rows: 1

   * - Delay at tt (ps)
     - Hand
     - Simulated
   * - NOR of stage k+1, X falling to L rising
     - 65.4
     - 59.8
   * - Phase gate k+1 falling, from L
     - 62.4
     - 49.2
   * - Phase gate k rising, from X
     - 64.4
     - 65.8
   * - Driver of P_(k+1) rising
     - 147.7
     - 143.2
   * - Driver of P_k falling
     - 158.4
     - 149.7
   * - Gap at tt
     - 52.7
     - 36.5
   * - Gap at fast
     - 36.6
     - 24.6

The simulated delays come from one tt run of the phase generator alone with the record's largest line load on every line (50% crossings of the P0 to P1 pair), and the simulated gaps from the deck of ``tests/test_gap.py`` at tt and at fast.

With the five-stage driver of section 2 the hand calculation gives 65.4, 62.4, 64.4, 183.6 and 195.5 ps for the five delays and a gap of 51.5 ps at tt (36.1 ps at fast), against 36.1 ps from the deck of ``tests/test_gap.py`` at tt. A phase bench run at tt with the internal nodes written (the record's line loads, commit 28c9275) gave 58.8, 49.1, 65.1, 174.6 and 180.3 ps, and a gap of 37.2 ps. Each delay lands within 27% of the simulation, but the gap is a difference of five delays of 49 to 196 ps, so those errors add up. The largest error is the fall through the three NMOS in series of the phase gate. The gap itself is judged by ``signoff`` on the simulation.

The response bench steps at most 20 ps. The figures below come from two tt runs by hand of the deck that ``signoff`` writes for the bench, with ``.options sparse`` as in the bench and the schematic built at commit a5a0c69, one at the bench's 20 ps ceiling and one at 5 ps.

.. list-table::
   :header-rows: 1

   * - Step ceiling
     - Gap (ps)
     - Pulse width (ps)
     - Supply (mA)
   * - 20 ps (the bench)
     - 32.29
     - 564.2 to 617.8
     - 0.955
   * - 5 ps
     - 33.03
     - 565.2 to 617.0
     - 0.952

The 20 ps ceiling reads the gap 0.74 ps (2.2%) low and the current 0.3% high, and takes less than half the time. The bench now steps at most 10 ps, and its gap lies within 0.25 ps of the 5 ps reference at tt, slow_cold and fast (csbpf schematic report, section 10).

8. Start-up
===========

The start-up bench (``benches/startup.sp``, ``make startup`` or ``python -m scurel startup``) runs the phase generator with every line loaded by the record's largest line load. RSTB is released four times: 10 ps and 120 ps after a rising CK edge, and at 0.3 and 0.6 of the CK period. The first two fall either side of the instant at which the first synchroniser stage stops taking a release at that edge, because CKI lags CK by the clock buffer, so the second release starts 0.91 CK periods later than the first. The instant itself, where that stage may resolve late, is not searched for. Each release runs 14 CK periods and is followed by two periods of reset. After every release, ``scurel/measure.py`` finds the first full set of eight pulses in phase order, checks that exactly one token follows it, and checks that every phase is low from one step after RSTB falls until the next release. The first full set must end within 10 CK periods of the release. The bench runs at the six corners of the specification in ``tests/test_phases.py``. The figures of ``make startup`` at commit 927c489, six runs at a time are given below.

The start-up times are in CK periods from the release to the fall of the eighth pulse of the first full set, against the limit of 10.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release at +10 ps
     - +120 ps
     - 0.3 period
     - 0.6 period
     - Core-minutes
   * - tt
     - 6.76
     - 7.67
     - 7.47
     - 7.17
     - 0.88
   * - slow
     - 6.90
     - 7.81
     - 7.61
     - 7.31
     - 0.99
   * - slow_cold
     - 6.89
     - 7.81
     - 7.60
     - 7.30
     - 1.00
   * - fast
     - 6.18
     - 7.09
     - 6.88
     - 6.58
     - 1.10
   * - sf
     - 6.76
     - 7.67
     - 7.47
     - 7.17
     - 0.99
   * - fs
     - 6.76
     - 7.67
     - 7.47
     - 7.17
     - 1.23

Every release at every corner started exactly one token, and no phase rose while RSTB was low.

The tt figure of the first release is held against a count by hand. The release at 10 ps after CK edge 0 is taken by the first flip-flop at that edge, the second flip-flop releases the ring at edge 1, where stage 0 takes the token, and EN rises just after edge 2. The pulse of P2 that begins at edge 2 is cut short by EN, so the first full set runs from P3 to P2 and ends when P2 falls, 6.5 CK periods after edge 0. The fall follows its CK edge by the clock buffer, the latch input and the phase gate and driver fall of section 7. That delay is not counted by hand here; it is taken from the probe run of section 7 (331.5 ps from the CKB crossing to the fall of P0 at tt, 0.27 CK periods), which gives 6.77 against the 6.76 of the start-up bench. The count of whole and half periods is the part checked by hand, and the first full set starting at P3 after a 494.5 ps pulse of P2 was read from the start-up run's waveforms.

The same bench was run on the extracted generator (``scurel startup --schematic build/extracted/csbpf_phases.spice --corners tt,slow_cold``, at commit d1e77f6, 5.8 and 6.1 core-minutes). It takes the generator's own wiring, but every line carries the record's largest line load as a lumped capacitor. The results are given below, in CK periods to the first full set.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release at +10 ps
     - +120 ps
     - 0.3 period
     - 0.6 period
     - Reset
   * - tt
     - 6.92
     - 6.83
     - 7.63
     - 7.33
     - every phase low from one step after RSTB falls
   * - slow_cold
     - 6.67
     - 6.58
     - 7.37
     - 7.07
     - fails, P1 high until 21.242 ns, 92 ps past one step after RSTB falls

At tt every release started exactly one token. At slow_cold every release started exactly one token too, but the bench stopped at its first reset, so the slow_cold figures were read from its waveforms with the width bound left out, because the extracted pulses there are too narrow for it (section 10). The pulse of P1 that begins as RSTB falls is cut short by EN, which falls about 370 ps after RSTB on the extracted generator. The EN path was widened twice. A NAND2 of 4.0 / 4.0 um and an inverter of 4.0 / 8.0 um (the design) moved the end of that pulse from 21.31 to 21.242 ns, and a NAND2 of 6.0 / 6.0 um with an inverter of 8.0 / 16.0 um, tried once, to 21.195 ns, still 45 ps past the limit of 21.150 ns. The five-stage driver alone takes about 300 ps at slow_cold to end a pulse, so EN would have to fall within about 325 ps of RSTB.

With RING taken from RINGN, as the generator was first drawn, the ring did not start at all on the extracted generator at slow_cold. RINGN rose 361 ps after the CK edge, and the inverter that made RING from it took another 537 ps across the drawn array, so RING fell after stage 0 had closed, and the token in stage 7 was lost at the next CKB edge. RING now comes from the second flop's master and falls half a CK period earlier (section 1), and the schematic start-up figures at slow_cold and fast moved by under 0.05 CK periods (``scurel startup --corners slow_cold,fast`` at commit 28c9275).

9. Run times
============

In the ``.ci/run`` of section 4 each response run took 1.62 to 2.45 core-minutes, on a machine shared with six other ngspice runs. The phase bench of section 5 takes 0.57 to 0.86 core-minutes a run on the schematic and 7.3 to 8.3 on the extracted generator, the tap bench of section 6 1.8 to 2.0, and the start-up bench about 0.6 core-minutes a corner on the schematic and 6 on the extracted generator. None of these phase generator benches runs in CI, apart from the start-up bench at the six corners in pytest.

10. Layout
==========

The generator is drawn as the cell ``csbpf_phases`` by ``scurel/layout/generator.py`` from the ``cells`` and ``driver`` sections of ``build/csbpf/phases.json``. ``make layout`` draws it beside the core (``python -m scurel layout-phases``), so every width, length and finger count follows the record, and a new target redraws the cell. Figure 1 shows the cell drawn from the sizes of section 2.

.. figure:: phases_layout.png
   :width: 100%

   Figure 1. ``csbpf_phases`` as made from its GDS by ``make phases-picture``. The control row is at the bottom, the eight slices are above it with P0 on the left, and the fan-in to the output trunks is at the top.

Devices are drawn in rows. A row holds its NMOS on a VSS rail and its PMOS on a VDD rail, and its nets are wired on Metal2 tracks in a channel between the two. The fingers of a device share their strips, and two neighbouring devices of one finger width and length share an end strip where their nets allow. Each device has one gate contact, over one of its own supply strips or in a column beside it. Rows are mirrored in turn, so that neighbours share a rail, and every rail carries a substrate tie (VSS) or a well tie (VDD) along its whole length. Each leaf subcircuit of the schematic has its own generator in ``scurel/layout/logic.py``. A driver stage wider than the latch and the phase gate is split into parallel inverters, which LVS merges again.

The parts of the cell are listed below, from the bottom.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Content
   * - Control row
     - 71.0 x 11.8
     - Clock buffers, the three flip-flops of the reset synchroniser, the EN gate and the three reset inverters. CK, CKB and RSTB enter on the left.
   * - Slices
     - 8 at a pitch of 14.53, each 53.74 high
     - Slice k holds latch k, phase gate k with driver stage 1, and the other four driver stages, one row each. Nets that leave a row rise on Metal4 in a zone of risers at the left of the slice, and a VDD and a VSS strap on Metal3 at its right join every rail.
   * - Array lines
     - 9 lines, 0.6 pitch
     - Metal5 lines over the boundary of the first two slice rows. They carry L_k and X_(k+1) between neighbouring slices, CKI, CKBI, RING, RINGN and EN from the control row, and the two return lines.
   * - Supply
     - spine 3.6 wide, buses 1.0 wide
     - A VSS and a VDD spine on Metal3 at the left edge, to which every rail runs, and a Metal2 bus of each net over the slices, on which the straps end.
   * - Fan-in
     - 14.3 high
     - The eight phase lines from the drivers to the output trunks on the top edge.

The drawn box is 124.93 by 79.20 um (9894 um2), against the budget of 10,000 um2 for the generator and its drivers. With the three-stage driver of effort 3.01 that the layout was first drawn for, it was 124.93 by 62.81 um (7847 um2). The corner to the right of the control row, about 54 by 11 um, is empty.

The ports are placed as follows.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - CK, CKB, RSTB
     - Metal2
     - left edge, on tracks of the control row
   * - P0 to P7
     - Metal3
     - top edge, left to right, trunks 0.5 um wide at a pitch of 0.8 um
   * - VDD, VSS
     - Metal3
     - foot of the supply spine on the left edge

The output trunks take their width and pitch from the switch matrix (TRUNK and TRUNK_SPACE of ``scurel/layout/switches.py``), so that they meet the trunks on the bottom edge of the core when the generator is placed below it. Each phase line leaves its driver on the output track of the last stage and rises on Metal4 in the slice's riser zone to above the buses. It then runs on Metal5 to a level of its own, across to its trunk and up, and ends on a Metal3 trunk 1.5 um long. The inner lines take the lower levels, so that no two lines cross, and every line but P0 and P7 dips below its level to make up its shorter reach. Every line has the same Metal4 riser, 61.18 um of Metal5 and the same trunk, so the eight have one length.

The eight slices are one cell, ``csbpf_phases_slice``, placed seven times, and ``csbpf_phases_slice_set``, placed once for stage 7, whose latch is the set latch of the schematic. The phase gate and driver rows of the two cells are the same, and the set slice keeps the reset slice's tracks for every net that leaves its latch row. The phase gate, its inputs from the latches and the driver are therefore drawn alike in all eight, and each L_k and X_(k+1) runs between neighbouring slices on the same risers and levels. Every slice carries the risers to both return levels, whether it uses them or not.

The following are not alike.

* The ring's return is not alike. L7 (to latch 0 and phase gate 7) and X0 (to phase gate 7) run back across the array on two Metal5 lines of 104.1 and 102.3 um, where every other L_k and X_(k+1) line is 12.1 and 13.9 um. The slices are placed in phase order because the outputs leave in that order, and this puts stage 7 at the far end from stage 0. The two lines take the shortest path in that order and sit two empty levels from their neighbours.
* Stage 7's latch is the set latch of the schematic, so X7 and L7 are loaded by other devices than in the other stages.
* The fan-in lines have one length but not one capacitance. The outer lines run straight and high, while the inner ones spend much of their length in dips whose legs face each other. The trunks of P0 and P7 have one neighbour each, and P7 and P0 never run side by side, while every other pair of phases does.

The extracted wiring capacitance of the repeated nets is given in the following table, from ``signoff extract signoff/csbpf.toml csbpf_phases`` at commit 730ebbd, tabled by ``python -m scurel.layout.alike``. It is the capacitance of the wiring to every other net and to the substrate, without the devices.

.. list-table::
   :header-rows: 1

   * - k
     - P_k (fF)
     - P_k to P_(k+1) (fF)
     - L_k (fF)
     - X_k (fF)
     - PB_k (fF)
   * - 0
     - 24.32
     - 1.48
     - 19.85
     - 26.55
     - 5.19
   * - 1
     - 24.32
     - 1.23
     - 19.85
     - 22.24
     - 5.18
   * - 2
     - 23.66
     - 1.02
     - 19.85
     - 22.32
     - 5.18
   * - 3
     - 23.08
     - 1.10
     - 19.86
     - 22.31
     - 5.18
   * - 4
     - 23.09
     - 1.02
     - 19.86
     - 22.31
     - 5.18
   * - 5
     - 23.66
     - 1.23
     - 19.87
     - 22.31
     - 5.18
   * - 6
     - 24.32
     - 1.48
     - 19.79
     - 22.31
     - 5.19
   * - 7
     - 24.45
     - 0.00
     - 23.49
     - 21.81
     - 5.15

The phase lines spread over 1.4 fF, which is 0.5% of the 308.6 fF line load of section 2. The return adds 3.6 fF to L7 and 4.2 fF to X0, about 19% of their wiring. Both edges of the P7 to P0 gap follow the fall of X0 (P7 falls through phase gate 7, and P0 rises through L0), so the load on X0 delays both of them, while the load on L7 delays the rise of P7. Its effect is part of the extracted runs of section 5 and of the table below.

In the ``signoff run`` inside ``.ci/run`` on a clean clone at commit d3c143b, drc, lvs and pex passed for ``csbpf_phases`` and ``csbpf_core``. For ``csbpf_phases`` drc found no violation of the kit's deck (density and antenna rules are not run), lvs matched 314 devices and 13 ports, sizes included, and pex gave 1282 fF and 4962 resistors of wiring, and the same run caught all five planted faults. Under ``make -B layout``, the forced rebuild of the planted faults, the generator is drawn from the sizes already made, because the sizing reads the core's phase lines, which the shorted-lines fault joins. The three-stage generator first drawn passed the same checks at commit 42c3489 (282 devices, 1019 fF and 3439 resistors of wiring).

The cell was also drawn from four other sets of sizes, with 1, 5 and 7 driver stages, and with gate lengths of 0.15 to 0.5 um and odd finger counts, and from the small record of ``tests/test_layout_phases.py``. For each, the kit's three DRC decks run by hand as signoff runs them found no violation, and ``signoff extract`` matched the layout to its schematic, sizes included. Those trial sizes were not the design's, and their drivers of 5 and 7 stages took 24,139 and 18,438 um2.


10.1 Schematic against extracted
--------------------------------

The phase bench of section 5 was run on the schematic and on the extracted generator (``signoff extract signoff/csbpf.toml csbpf_phases``), both with the extracted core's line loads (the record's gate capacitance, the wiring of each line in the core's RC extraction and the 40 fF route allowance, 268.9 to 299.9 fF), at the six corners and the six tt samples of the specification. The runs were made by ``python -m scurel phase-table --jobs 6`` at commit d1e77f6. That version of the command stopped at the first point whose pulses failed the check and printed no table, so the figures below were read from its runs' waveforms with ``scurel.measure.phase_figures`` by a script outside the repository, with the settling bound left out. The command now keeps such a point as a failed row (commit d3c143b). The table below gives each figure as schematic / extracted. The full-on time is the least time a pulse spends above 0.9 VDD, which must be at least the 439.7 ps of settling (section 3).

.. list-table::
   :header-rows: 1

   * - Corner or sample
     - Gap (ps)
     - Overlap (ps)
     - Narrowest pulse (ps)
     - Full-on time (ps)
     - Supply (mA)
   * - tt
     - 35.72 / 74.73
     - 0 / 0
     - 562.3 / 518.4
     - 519.0 / 429.3
     - 1.827 / 2.139
   * - slow
     - 54.30 / 114.13
     - 0 / 0
     - 542.2 / 475.6
     - 475.3 / 363.3
     - 1.600 / 1.921
   * - slow_cold
     - 61.24 / 128.47
     - 0 / 0
     - 535.4 / 462.4
     - 474.6 / 355.3
     - 1.609 / 1.927
   * - fast
     - 24.18 / 50.00
     - 0 / 0
     - 574.4 / 544.3
     - 544.8 / 469.0
     - 2.075 / 2.381
   * - sf
     - 32.81 / 68.96
     - 0 / 0
     - 564.8 / 523.3
     - 523.1 / 436.0
     - 1.832 / 2.140
   * - fs
     - 38.30 / 79.96
     - 0 / 0
     - 560.0 / 513.9
     - 514.8 / 423.0
     - 1.822 / 2.137
   * - tt, sample 1
     - 34.12 / 71.27
     - 0 / 0
     - 559.8 / 516.5
     - 515.6 / 426.3
     - 1.830 / 2.139
   * - tt, sample 2
     - 31.40 / 71.65
     - 0 / 0
     - 553.8 / 517.2
     - 510.5 / 426.6
     - 1.826 / 2.138
   * - tt, sample 3
     - 31.70 / 72.81
     - 0 / 0
     - 559.3 / 511.9
     - 517.0 / 419.4
     - 1.828 / 2.140
   * - tt, sample 4
     - 33.09 / 68.67
     - 0 / 0
     - 559.3 / 511.2
     - 514.2 / 421.7
     - 1.825 / 2.138
   * - tt, sample 5
     - 31.46 / 72.90
     - 0 / 0
     - 564.1 / 515.6
     - 520.0 / 423.7
     - 1.828 / 2.138
   * - tt, sample 6
     - 29.59 / 73.60
     - 0 / 0
     - 561.1 / 515.0
     - 516.1 / 427.5
     - 1.828 / 2.138

The extracted generator has about twice the schematic's gap, and its pulses hold the switches on for less than the settling time at every corner but fast, by 10 ps at tt and by 84 ps at slow_cold. A probe at tt (one run of each view with the internal nodes written, at commit 28c9275) put the extra 42 ps of gap mainly in the NOR of the latch, whose rise to L_(k+1) took 103.2 ps against 58.8 ps on the schematic under the 20 fF of drawn wiring on L, and in the five driver stages, which lost 54 ps on the rising path against 48 ps on the falling one. The edges grow too. At slow_cold the narrowest extracted pulse spends 107 ps between VDD/2 and 0.9 VDD on its two edges, against 61 ps on the schematic. A probe there (one run with every piece of P1 written, at commit 9cf0534) found the rise from VDD/2 to 0.9 VDD already 62 ps long at the drains of the last driver stage, and the output pin 20 ps behind those drains at VDD/2 through the equal-length fan-in. Why the last stage rises so slowly at its own drains was not traced. The sizes of section 2 were balanced on the schematic, which has no wiring. Two NOR PMOS widths were tried on the extracted generator with the set NAND's PMOS matched, each one run per corner on a copy of commit 28c9275. With 6.5 / 3.25 um the extracted gap fell to 49.0 ps at tt and 32.9 ps at fast, and the full-on time at slow_cold rose to 396 ps, but the schematic's gap at fast fell to 12.1 ps and the drawn box grew to 10,428 um2. With 8.0 / 4.0 um the extracted gap was 33.7 ps at tt and 22.6 ps at fast, the full-on time at slow_cold 414 ps, the schematic's gap at fast 5.4 ps, and the box 11,104 um2. Neither meets the settling time at slow_cold, and both trade the schematic, which signoff judges until the top cell is drawn, and the area budget for it. The sizes were therefore left as balanced on the schematic, and the miss is listed (``pulse_bound``). Sizing the latch and the drivers with the generator's own drawn wiring in the loop, as the core's switches are sized, and shorter L and X lines in the slices, are the next steps.

Each extracted run cost 7.3 to 8.3 core-minutes against 0.57 to 0.66 on the schematic, because the extraction holds 4962 resistors.

11. Open items
==============

The following items stay open.

* On the extracted generator the pulses hold the rotation switches on for less than the settling time at every corner but fast (section 10.1, ``scurel:review:pulse_bound``).
* On the extracted generator at slow_cold a pulse that begins as RSTB falls outlives one step after the fall by 92 ps (section 8, ``scurel:review:startup_extracted``).
* The 30-seed run at slow_cold on the extracted generator was not made, because its pulses miss the settling time already without mismatch (``scurel:review:gap_mismatch``).
* The gap is read at the labelled ends of the phase lines in the response bench, 0.9 to 1.2 ps over the far gate taps (section 6, ``scurel:review:far_gate_gap``).
* The rotating-node parasitic is 24.4% of C_R with the switch sized for 440 ps (section 3, ``scurel:review:rotation_parasitic``).
* The gap hand calculation misses its 20% (section 7, ``scurel:review:gap_hand_calc``).
* The phase, overlap and supply rows are met on the schematic only, because ``csbpf`` has no layout yet. The routes from the generator to the core are an allowance of 40 fF per line.
* The gm/ID tables stop at 1.2 V, so the hand calculation at fast (1.32 V) continues the table's last step by up to 0.12 V.
