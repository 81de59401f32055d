=====================================
csbpf schematic: gm-cell and response
=====================================

1. Design
=========

With the gm-cell in place the schematic of ``csbpf`` runs from IN_P/IN_N to OUT0..OUT7. It holds the gm-cell ``csbpf_gm``, the charge-sharing core ``csbpf_core`` and the latch-ring phase generator ``csbpf_phases``, and uses only sg13_lv_nmos, sg13_lv_pmos and cap_cmim. The pins are those of the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN_P, IN_N
     - input
     - RF input, AC-coupled inside
   * - OUT0 .. OUT7
     - output
     - history nodes H0..H7 at V_CM, 50 fF to VSS each
   * - CK, CKB
     - input
     - 800 MHz differential clock
   * - RSTB
     - input
     - low holds the ring in reset
   * - IBIAS
     - input
     - 50 uA sunk from the pin
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Every figure holds with 50 fF to VSS on each output, which the trim counts in C_H. A larger load lowers the centre frequency and a smaller one raises it, and with no load the centre is outside the 5% row with the fast transistors at 125 C.

Each side of the gm-cell is an inverter whose NMOS and PMOS gates are coupled from its input pin by their own cap_cmim and biased apart. The NMOS gates sit at VGN, the gate of a diode-connected replica of the inverter NMOS, and the PMOS gates at VGP, from a replica of the inverter PMOS. Each gate is fed through a long MOSFET in triode (0.3 um / 5 um), so the gate bias is exactly that of its replica at DC. The replicas carry an eighth of the inverter currents and take them from copies of the 50 uA that IBIAS draws through the reference PMOS. Because a diode sits at VDS = VGS and not at the inverter's own VDS, each replica width is scaled by the ratio of the two current densities in the gm/ID table.

The common-mode loop acts on a CM NMOS at each mixer node. Two PMOS sense pairs compare M_P and M_N with V_CM and drive an NMOS diode at CMX and, at CMC, a 3/4 mirror of CMX and a small diode that is a scaled copy of the CM devices. CMC drives the CM device gates. V_CM comes from four diode-connected PMOS in series, each in its own well, with two MIM units on the tap. The gate bias of the inverters is never inside the CM loop, so the loop settles without the microsecond time constant of the gate nodes.

The gm-cell adds about 108 fF to each mixer node (the inverter and CM device drains, their gate-drain overlaps and one sense gate). The tool counts it in C_M of the step model, so the trim of the unit side takes it out of the centre frequency.

2. Sizes
========

The sizes below are those of ``make design`` at commit aca1dc5, at the default targets. Since the tool's centre fit took the response bench's new tones (section 7.2), the record at commit 34e498c trims the unit to 6.01 um and sizes the inverters at 53.63 / 1 um and 129.08 / 0.5 um for 152.3 uA per side, and the CM device at 7.32 / 1 um. The bias devices are sized from these at the ratios of section 1 and are not tabled again here. The inverter lengths are fixed at 1 um (NMOS) and 0.5 um (PMOS). With a 0.26 um PMOS, the operating-point bench put 161 uS on each mixer node at the fast corner, and a 1 um PMOS would need coupling caps 2.5 times larger.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current at tt, sized (uA)
   * - Inverter NMOS
     - 52.34 / 1
     - 21
     - 111.5
   * - Inverter PMOS
     - 125.99 / 0.5
     - 50
     - 148.6
   * - CM device (NMOS)
     - 7.15 / 1
     - 3
     - 37.2
   * - Reference PMOS on IBIAS
     - 35.91 / 1
     - 14
     - 50
   * - NMOS replica (diode)
     - 6.36 / 1
     - 3
     - 13.9
   * - PMOS replica (diode)
     - 16.57 / 0.5
     - 7
     - 18.6
   * - Sense PMOS (four)
     - 6.32 / 0.26
     - 3
     - 10
   * - Sense tails (two)
     - 14.36 / 1
     - 6
     - 20
   * - CMX diode / CMC mirror / CMC diode
     - 3.81, 2.86, 0.96 / 1
     - 2, 2, 1
     - 20, 15, 5
   * - V_CM divider PMOS (four)
     - 2 / 2
     - 1
     - (sub-threshold)
   * - Coupling caps, NMOS / PMOS gate
     - 9 / 13 units of 20 um
     - 
     - 5.43 / 7.84 pF per side

The gm per side at tt is 3.64 mS from the tables. The bias branches draw 141 uA, and the tool's bound for the fast corner (gm-cell and bias) is 0.44 mA of the 1.0 mA share. The coupling caps hold 18,100 um2 of MIM, over the 10,000 um2 that the plan gives the whole gm-cell, CMFB and bias. The area row is not judged until the top cell is drawn.

The bias copies IBIAS at fixed ratios, so the inverter currents do not rise at the slow corner. A bias that holds gm over process and temperature needs a conductance reference, a resistor or a switched capacitor, and the plan's three devices hold neither. gm at the slow corner with the tt currents is 2.87 mS in the tables, above the plan's floor of 2.6 mS, and the gain row is met there (section 5). This part of the plan is open and listed as scurel:review:constant_gm.

3. Operating point and loss at the mixer nodes
==============================================

``python -m scurel gm-op`` runs ``csbpf_gm`` alone at the six corners with 50 uA sunk from IBIAS and the inputs held at 0.6 V, and drives 0.5 A of AC current into M_P and out of M_N. The node conductance is the real part of I/V at 200 MHz, where the gm-cell's output current is, and the device conductance is the gds of each drain on M_P or M_N from its operating point. The table below was printed by ``make gm-op`` at commit d22d677, whose gm-cell is that of section 2. The limit on the node conductance is 150 uS, and no conductance may be negative.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node (uS)
     - gds NMOS / PMOS / CM (uS)
     - C added (fF)
     - v(M_P) (V)
     - V_CM (V)
     - I NMOS / PMOS / CM (uA)
   * - tt
     - 119.7
     - 68.0 / 14.0 / 20.0
     - 108.8
     - 0.305
     - 0.300
     - 117 / 165 / 48
   * - slow
     - 108.6
     - 63.0 / 11.5 / 22.0
     - 113.6
     - 0.271
     - 0.270
     - 114 / 154 / 40
   * - slow_cold
     - 131.2
     - 75.4 / 17.2 / 20.5
     - 111.5
     - 0.270
     - 0.270
     - 110 / 150 / 41
   * - fast
     - 140.3
     - 74.2 / 16.9 / 24.1
     - 106.5
     - 0.341
     - 0.330
     - 122 / 182 / 60
   * - sf
     - 119.9
     - 67.9 / 14.0 / 20.4
     - 108.7
     - 0.306
     - 0.300
     - 116 / 166 / 49
   * - fs
     - 119.4
     - 68.1 / 14.0 / 19.6
     - 108.9
     - 0.305
     - 0.300
     - 118 / 165 / 47

The worst corner is fast, at 140.3 uS, 9.7 uS under the limit. Every conductance is positive. The node conductance is 16 to 20 uS above the sum of the three drain conductances at every corner. The gate-drain capacitance of each inverter device couples the mixer node onto its gate through the coupling cap, and the device's own gm then acts on it. This is about gm Cgd / (C_coupling + Cgg), and it was not broken down by a further run. The tool's estimate of the added capacitance, 108.0 fF, is 0.7% under the bench's 108.8 fF at tt (``tests/test_gmop.py``).

The inverter PMOS carries 165 uA at tt against the 148.6 uA it was sized for. The replica's density correction is taken from the table at tt, and the mirrors from IBIAS add their own length modulation. The CM device absorbs the difference (48 against 37 uA).

4. Common-mode loop
===================

The loop gain of the CM loop is measured at the six corners by Middlebrook's double injection in Tian's form, with each mixer node loaded by an on mixer switch and 16.1 pF, as the gm-cell common-mode loop report describes. In ``make cm-loop`` at commit d22d677 the worst phase margin is 119.5 degrees at slow_cold, and the DC loop gain is 21.2 to 24.2 dB. A closed-loop CM step at tt settles to 1% in 83.3 ns against 83.7 ns predicted from the measured loop gain.

In the response bench the output common mode is compared, one LO period at a time, with the same period one window later. The tones repeat with the 50 ns window, so a common mode that the tones move repeats too, and only a transient differs. It must be within 1 mV of its repeat in the last LO period before the window opens. In the CI run of section 5 the last period off by more than 1 mV ends at 37.5 ns at tt, 12.5 ns at slow, 47.5 ns at slow_cold, 32.5 ns at fast, 37.5 ns at sf, 32.5 ns at fs and 12.5 to 47.5 ns over the tt samples, all before the window opens at 62.5 ns. At slow_cold the tones move the output common mode by about 5 mV over the window, and at tt by about 1 mV (waveforms of the ``signoff sim`` run at commit 17c1716, with the earlier tones).

5. Response bench
=================

``benches/response.sp`` runs ``csbpf`` from reset with 50 fF on every output. Four tones of 10 mV differential amplitude each are applied at the pins. The wanted tones at 200, 180 and 160 MHz land at 0, +20 and +40 MHz of V_C, and the image tone at 220 MHz at exactly -20 MHz. The window holds 80 steps (50 ns), so every tone sits on its 20 MHz grid. RSTB rises at 2 ns, the ring runs from about 6 ns, and the window opens at 62.5 ns. CK runs at 52% duty for its first 21 periods and at 48% from there on. The phase gap and overlap are read both over three LO periods at 52% (10.5 to 25.5 ns) and over the window at 48%, so the phase rows cover both ends of the duty tolerance, and the filter figures are read at 48%. The deck uses Sparse, a 10 ps step ceiling and a reltol of 1e-3 (section 10). The runs of sections 5 to 9 used 20 ps and 2e-3. ``benches/response_post.py`` calls ``python -m scurel measure response`` and prints the rows' figures, the fitted centre, the end of the common-mode settling of section 4 and ngspice's own analysis time.

The measurement differs from that of the earlier bench in three ways, each described in section 7.

- The turn-on transient is taken out along the filter pole, which is found from the difference of the outputs one window apart over the 16 steps before the window.
- The image figure is read at -IF. The leak of an output's gain error between the +IF and -IF bins is taken from the empty mirror bin of the +40 MHz tone.
- The wanted and image tones reach every differential output at the same 20 MHz, so each pair's gain is read as the wanted tone's share of what the pair carries there.

The history and rotating nodes start 3 mV under VDD/4 and the mixer nodes are held at VDD/4 in the operating point (section 7.3).

The figures below are those of the ``signoff run`` inside ``.ci/run`` on a clean clone at commit 34e498c, held to two cores, with the 9.54 um rotation switch and the three-stage phase drivers of that design (section 10 gives the present design). The mismatch samples are the six fixed-seed tt samples of the specification, on which the rows with samples are judged. The phase gap is the least over both duty windows.

.. list-table::
   :header-rows: 1

   * - Run
     - fc error (%)
     - Image rejection (dB)
     - Gain (dB)
     - Supply (mA)
     - Phase gap (ps)
     - Overlap (ps)
     - CM settled (ns)
   * - Limit
     - at most 5
     - at least 10
     - at least 6
     - at most 8
     - at least 10
     - at most 0
     - before 62.5
   * - tt
     - 2.92
     - 13.72
     - 12.15
     - 1.44
     - 34.2
     - 0
     - 37.5
   * - slow
     - 4.14
     - 13.89
     - 8.90
     - 1.28
     - 51.5
     - 0
     - 12.5
   * - slow_cold
     - 4.09
     - 13.72
     - 11.56
     - 1.27
     - 60.0
     - 0
     - 47.5
   * - fast
     - 1.47
     - 13.38
     - 14.61
     - 1.64
     - 22.6
     - 0
     - 32.5
   * - sf
     - 2.95
     - 13.72
     - 12.09
     - 1.44
     - 32.4
     - 0
     - 37.5
   * - fs
     - 2.83
     - 13.72
     - 12.21
     - 1.44
     - 34.6
     - 0
     - 32.5
   * - tt samples
     - 2.88 to 3.26
     - 13.68 to 13.73
     - 12.10 to 12.23
     - 1.44 to 1.46
     - 26.8 to 28.8
     - 0
     - 12.5 to 47.5


Every row is met on the schematic. The least margins are 0.86% of fc at slow, 3.4 dB of image rejection at fast, 2.9 dB of gain at slow, 6.4 mA of supply current at fast, and 16.8 ps of gap over the tt samples (12.6 ps at fast). The measured centre is low at every corner, by 2.9% at tt. The schematic has no wiring, and the tool trims the unit side for the drawn core, whose wiring puts about 30 fF on every R node and 195 fF on every H node.

One response run took 0.69 to 0.90 core-minutes by ngspice's own count in that CI run, two at a time on two cores while pytest ran beside them at the lowest priority.

6. Bench against the step model
===============================

The step model of ``scurel/model.py`` was fed with the record's sizes, and with the switch drains alone as node parasitics (``parasitics.drain_ff`` on the drawn core), because the schematic holds no wiring. The model's centre is fitted to the bench's own wanted tones. Until commit 4537040 the model put the centre 1.2% over the bench at tt (scurel:review:model_fc).

The cause was found by replacing ``csbpf_gm`` in the response bench at tt with its small-signal equivalent from the operating point. Each side became a transconductance of 1.8446 mS per volt of differential input (the short-circuit figure at 160 to 240 MHz, coupling divider included), a conductance of 122.53 uS to a 0.3044 V source and 110.82 fF to ground, the node conductance and capacitance that ``make gm-op`` gives at 200 MHz. The runs below used the record and netlist of commit 633bb76 (``signoff sim signoff/csbpf.toml response --corner tt --samples 0 --schematic`` on an edited copy of the netlist, 2.7 to 3.0 core-minutes a run). The model columns are the model before and after the change described below, both with the same capacitances and conductance.

.. list-table::
   :header-rows: 1

   * - gm-cell in the bench
     - Bench fc (MHz)
     - Model fc, before (MHz)
     - Model fc, after (MHz)
   * - transistors
     - 19.323
     - 19.564 (tables' 97.7 uS)
     - 19.385 (tables' 97.7 uS)
   * - small-signal equivalent, 122.53 uS
     - 19.350
     - 19.567
     - 19.344
   * - small-signal equivalent, 1 uS
     - 19.579
     - 19.581
     - 19.579

The small-signal equivalent reproduces the transistor gm-cell within 0.14%, so the cell acts as a linear load. With its conductance at 1 uS the bench and the model agree within 0.01%, so the 110.82 fF acts as the plain capacitance that the model takes. The conductance moves the bench's centre by 1.15% and the earlier model's by only 0.07%. The earlier model drained each joined group through g_o over the whole step, which hardly touches the 4 pF group. Between its shares, however, a mixer node is not held to a history node, and g_o drains the charge that C_M carries to the next node over C_M/g_o, about 1 ns. A smaller carried charge lowers the effective C_R and the centre. A run with C_M at zero could not be compared, because its output common mode had not settled before the window.

The model now lets each mixer node float for a time t_f in every step, in which it keeps exp(-g_o t_f / C_M) of its charge. The tool takes t_f as the step less the on-time that the phases are sized for (the gap, both edges and the CK duty allowance), 185 ps. This puts the model within 0.03% of the small-signal bench. The gap at the mixer switch's threshold (0.75 V, 41.6 ps in the transistor run) plus the switch's R_on C_M at tt (62 ps) gives 104 ps, which leaves the model 0.6% over the bench, so the edges, on which the switch is only partly on, take part too. The conductance from the tables (97.7 uS at tt) is about 20% under the bench's node conductance, which also holds the gate-drain feedback of section 3.

With the change, the trim moved the unit side from 5.85 to 5.68 um at 65 C_H units. The bench and the model on the new record of commit 4537040 are compared below (bench runs as above, 3.3 to 3.6 core-minutes a run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench fc error (%)
     - Model fc error, drains only (%)
     - Bench against model (%)
     - Bench gain (dB)
     - Model gain (dB)
   * - tt
     - -2.61
     - -2.28
     - -0.33
     - 12.07
     - 12.58
   * - slow
     - -4.01
     - -4.09
     - +0.08
     - 8.87
     - 9.87

The model now lies within 0.33% of the bench at tt, inside the 1% asked, and scurel:review:model_fc is closed. The image rejection agrees within 0.2 dB. At fast the bench reads -0.55%. The gain of the model is 0.5 dB over the bench at tt and 1.0 dB at slow, where the tables' gm falls with the tt currents held.

7. Bench cost and accuracy
==========================

7.1 Profile
-----------

``make profile`` runs the response bench at tt and four decks of ``benches/profile/`` in which one part of the block is replaced by what a probe of the rest needs. Every deck has the bench's length (113.5 ns), step ceiling and tolerance, and runs alone on a core of its own. The table below was printed by ``make profile`` at commit 385fa56 with five decks at a time on eight cores, while a two-core CI run held two other cores. Device load is the share of the analysis time spent evaluating the models, and LU the share spent factoring and solving the matrix.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stand-in for the rest
     - Core-minutes
     - Share of the block
     - Time points
     - Rejected
     - Iterations per point
     - Device load / LU (%)
     - Equations
   * - ``csbpf`` (the bench)
     - none
     - 0.827
     - 1.00
     - 6684
     - 0
     - 3.44
     - 88.5 / 7.4
     - 1418
   * - gm-cell and core
     - ideal phases
     - 0.166
     - 0.20
     - 7877
     - 0
     - 2.30
     - 91.5 / 4.4
     - 423
   * - core
     - ideal phases and transconductor
     - 0.123
     - 0.15
     - 7877
     - 0
     - 2.34
     - 91.2 / 4.5
     - 313
   * - gm-cell
     - 4 pF on each mixer node
     - 0.041
     - 0.05
     - 5685
     - 0
     - 2.81
     - 92.5 / 3.6
     - 135
   * - phase generator
     - lumped line loads of 266 fF
     - 0.546
     - 0.66
     - 7059
     - 246
     - 3.39
     - 91.6 / 5.1
     - 1012

The phase generator costs two thirds of the block. Its flops, latches and drivers hold most of the equations, need about 3.4 Newton iterations per point against 2.3 for the core, and reject 3.5% of their steps on their own edges. In every deck nearly 90% of the time goes to evaluating the transistor models, so the run time follows the number of time points and the devices switching at them, not the solver. The 20 ps ceiling sets most of the steps, which is why a reltol of 3e-3 in place of 2e-3 gave the same figures and the same cost (0.82 against 0.83 core-minutes at tt, a one-off ``signoff sim`` with ``--at rtol=3e-3`` at commit 385fa56). The bench's length is therefore the lever.

The earlier deck, at commit 8e7f7d9, was run once on the same netlist and under the same load, through the profile's include (``build/runs/old_bench``). It took 1.541 core-minutes for 12528 points, so the new bench costs 0.54 of it by ngspice's count and 0.53 by its points. Both are well under the 1.8 core-minutes asked, which is half of the 3.6 that the earlier deck took on the machine of the earlier report. On this machine the bench falls just short of half of the earlier deck's own cost. A window at 52.5 ns would give 0.49 of it, but leaves the slow_cold common mode 0.04 mV inside its 1 mV bound (section 7.3).

7.2 Tone plan
-------------

The window is 50 ns, so V_C is read on a 20 MHz grid and the image tone lies at exactly -IF. The image figure is then the row's own, read at -IF, and the move along the fitted response that the earlier bench made from -30 MHz is dropped. Two things come with a wanted and an image tone at +IF and -IF.

- Every real differential output carries both at 20 MHz, which made the weakest pair read 1.3 to 1.7 dB low in design review finding 6. Each pair's amplitude at +IF is therefore scaled by the wanted tone's share of what the pair carries, taken from V_C at +IF and -IF. A gain error of one output scales both tones alike, so the share leaves it in the figure. The measurement refuses a pair on which the image cancels more than half of the wanted tone.
- A gain error of one output leaks each V_C bin onto its mirror bin, which moved the earlier image figure by 0.37 dB for 3% on one output (scurel:review:tone_collision). The +40 MHz tone's mirror bin holds no tone, so its content gives the leak, and the +IF and -IF bins and the 0 Hz bin are solved for it.

The fit needs three wanted-side tones, and the image tone is kept out of it. On the step model of the drawn core, a fit through 0, +20 and -20 MHz puts the centre 1.6% under the fit through the three wanted tones, because the mixer's step integration lowers the response to the higher image input. The wanted tones at 0, +20 and +40 MHz spread twice as far as the earlier 10, 20 and 30 MHz, and the step integration bends the response, so the fitted centre is 0.37% higher for the same filter in the step model. The tool's trim now fits the same tones as the bench, which moved the trimmed unit from 5.92 to 6.01 um. On the netlist of that record, the earlier deck and tones read fc at 19.330 MHz at tt, 0.40% under the new plan's reference of section 7.4 (19.408 MHz), the image figure at 13.727 dB against 13.725 dB and the gain at 12.211 dB against 12.157 dB (the one-off run of section 7.1, measured with the earlier plan's tones and window). Up to 0.16% of the fc difference can be the earlier deck's own settling residue. The 0.05 dB of gain was not broken down further.

The measurement tests hold the new plan on step-model data: 3% on one output, up or down, with the image tone at a third, one or three times the wanted tones' amplitude, moves the image figure by under 0.01 dB, and the weakest pair reads its own gain beside the image within 0.01 dB.

7.3 Turn-on transient
---------------------

The tones repeat with the 80-step window, so the difference x(n + 80) - x(n) of the outputs holds nothing but the turn-on transient. Over the 16 steps before the window, the complex output's difference gives the filter pole by linear prediction and a few Gauss-Newton passes, and each differential pair's difference gives its own share along the pole and its conjugate. The transient is then taken out of the window before the spectra are read. The pole's sidebands at multiples of fLO lie far from every tone, so the residue of the difference is averaged over one LO period before it is judged, and a residue over 0.1% of the largest V_C tone is an error that prints no figure. On step-model data with the gm-cell's load on the mixer nodes (120 fF and 100 uS), 60 steps from rest with the 16-step lead hold fc within 0.012% over 20 fixed-seed tone phases, where 160 steps without the transient taken out move it by up to 0.20%, and by 0.18% on the earlier 160-step plan (``tests/test_measure.py``, the latter two listed misses).

The output common mode must still be within 1 mV of its repeat one window later in the last LO period before the window (section 4). The first steps of the ring lift the history nodes' common mode by about 3 mV, and the common-mode loop then takes it to where each corner settles with a time constant of about 18 ns at tt and 40 ns at slow_cold (one-off ``signoff sim`` runs with the window and the start level moved by ``--at``). slow_cold settles about 4 mV under VDD/4, and the tt run and samples of the earlier deck 2 to 10 mV over VDD/4 (window means at commit 8e7f7d9), so the history and rotating nodes start 3 mV under VDD/4, which suits both. With the window at 62.5 ns, the last LO period more than 1 mV off ends at 47.5 ns at worst in the CI run of section 5.

The mixer nodes are held at VDD/4 in the operating point. With them free, the C_R-third fault at slow_cold started from a second operating point with the mixer nodes near 50 mV (its CI run at commit 385fa56), from which the common-mode loop had not recovered after 110 ns. Whether the gm-cell's common-mode loop has a second stable state at power-up is open (scurel:review:cm_start).

7.4 Against the reference
-------------------------

The reference is the same deck and the same tones with a 5 ps step ceiling, a reltol of 1e-3 and the window opened at 342.5 ns, 540 steps after the ring starts, where the turn-on transient has fallen under 1e-7. It was run once at tt, slow_cold and fast with ``signoff sim signoff/csbpf.toml response --corner C --samples 0 --at window=342.5n --at tmax=5p --at rtol=1e-3`` on the netlist of commit e5230bd, at 8.0 to 8.7 core-minutes a run. The bench's figures are those of the CI run of section 5.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc bench / reference (MHz)
     - fc difference (%)
     - Image rejection difference (dB)
     - Gain difference (dB)
     - Gap bench / reference (ps)
     - Supply difference (%)
   * - band
     - 
     - within 0.2
     - within 0.1
     - within 0.1
     - within 2
     - within 1
   * - tt
     - 19.417 / 19.408
     - +0.046
     - -0.008
     - -0.010
     - 34.18 / 33.01
     - +0.24
   * - slow_cold
     - 19.183 / 19.197
     - -0.076
     - -0.003
     - -0.010
     - 60.02 / 59.62
     - -0.07
   * - fast
     - 19.707 / 19.711
     - -0.022
     - +0.007
     - -0.006
     - 22.61 / 21.60
     - +0.60


Every figure lies inside its band at the three corners: fc within 0.2%, image rejection and gain within 0.1 dB, the gap within 2 ps and the supply current within 1%. As with the earlier bench, the 20 ps ceiling reads the gap about 1 ps high at tt and fast.

7.5 Solver and step control
---------------------------

The tt response run of the earlier bench was repeated with a changed solver and step ceiling, on the deck of commit 17c1716 and the netlist of commit 14b8d14. KLU and Sparse gave 2.881% of fc error, 13.708 dB of image rejection and 12.217 dB of gain alike, at 4.5 and 4.6 core-minutes, so the comparison of design review finding 3 is met. Against a 5 ps run at a reltol of 1e-3 (fc error 2.965%, gap 33.04 ps, 11.3 core-minutes on the deck of commit fb83675), the 20 ps ceiling with a reltol of 2e-3 moved fc by 0.03%, the image rejection and gain by under 0.02 dB and the gap by 1.2 ps. A 25 ps ceiling saved only another 5% and moved fc by 0.16% and the gap by 1.7 ps, and a 40 ps ceiling saved 17% and moved fc by 0.34%, so the ceiling stays at 20 ps.

8. Planted fault
================

``tests/faults/cr_third_dropped.patch`` drops two of the six C_R units of every rotating capacitor in the generators, in the core netlist and in the core layout alike, while the design record still counts six. signoff applies it to a copy, builds it with ``make netlist layout`` and simulates the centre-frequency row alone. In the CI run of section 5 the fault put the centre at 14.33 to 14.90 MHz, an error of 25.5 to 28.3% over the six corners, and the row failed as it must.

9. Run time and CI
==================

The CI runs on a clean clone, held to two cores with taskset, are given below. signoff simulates the planted fault's six response runs on one core, and pytest runs beside signoff at the lowest priority.

.. list-table::
   :header-rows: 1

   * - Commit
     - Response bench
     - spec / faults (s)
     - Total (s)
   * - d257b27
     - 48% run and a 31.5 ns run at 52%, reltol 1e-3, pytest then signoff
     - 2021 / 1928
     - 4352, with other runs on the machine
   * - fb83675
     - one run at 48%, reltol 2e-3, pytest then signoff
     - 1450 / 1605
     - 3491
   * - d22d677
     - one run, 52% then 48%, reltol 2e-3
     - 1591 / 1500
     - 3173 to the end of signoff
   * - 34e498c
     - 50 ns window at 62.5 ns, transient taken out along the pole
     - 295 / 356
     - 679

The CI table of the plan is recounted below from the run at commit 34e498c. Wall time is that of the two-core run, and the response runs' core-minutes are ngspice's own counts summed over the runs.

.. list-table::
   :header-rows: 1

   * - CI step
     - Wall time (s)
     - Core-minutes
   * - install and build (venv, gm/ID tables on two jobs, record, netlists, core GDS)
     - 27
     - not counted
   * - own layout check
     - under 1
     - not counted
   * - signoff drc, lvs and pex of the core
     - 107, 1 and 57
     - not counted
   * - signoff spec, 6 corners and 6 samples (12 runs, two at a time)
     - 295
     - 9.2 by ngspice
   * - signoff faults, the C_R-third fault's 6 runs one at a time, and the DRC, LVS and layout-check faults
     - 356
     - 4.9 by ngspice for the six runs
   * - pytest, beside signoff at the lowest priority
     - 591
     - 4.2, from a one-off timed run of the same tests (user and system time)
   * - make check from start to end
     - 679
     - 22.6 held on two cores


The extracted block will cost more per run than the schematic. The projection below scales the response runs of the specification and of the fault by 1.5 and 2 and keeps every other step as measured. The Magic extraction of the whole block, and that of the reduced RC view in the fault's copy (design review finding 10), are not counted, because neither exists yet.

.. list-table::
   :header-rows: 1

   * - Response run cost
     - spec (s)
     - faults (s)
     - signoff (s)
     - CI to the end (s)
   * - schematic, as measured
     - 295
     - 356
     - 652
     - 679
   * - 1.5 times the schematic's
     - 442
     - 504
     - 947
     - 974
   * - 2 times the schematic's
     - 590
     - 652
     - 1243
     - 1270


10. Switch and phase drivers sized for the drawn pulse
======================================================

The phase generator's pulse check now holds every pulse to 5.3 rotation-switch time constants above 0.9 VDD, and the sizing allows the switch the 440 ps that the generator delivers at slow_cold (phase generator report, section 3). The rotation switch grew from 9.54 to 12.14 um, the rotating-node parasitic from 84 to 101 fF, and the phase drivers went from three stages of effort 3 to five of effort 2. The trim moved the unit side from 6.01 to 5.85 um and C_H from 62 to 65 units. Two changes to the bench came with it. At a reltol of 2e-3 the pole residue at fast reached 0.83e-3 of the tones' scale, and 1.15e-3 with the C_R-third fault, which was then refused and not caught, so the reltol is now 1e-3, at about the same cost. At the 20 ps ceiling the faster edges read fc at fast 0.24% over the 5 ps reference, 0.16% at 10 ps, so the ceiling is now 10 ps. The figures below are those of the ``signoff run`` inside ``.ci/run`` on a clean clone at commit d3c143b, held to two cores.

.. list-table::
   :header-rows: 1

   * - Run
     - fc error (%)
     - Image rejection (dB)
     - Gain (dB)
     - Supply (mA)
     - Phase gap (ps)
     - CM settled (ns)
   * - Limit
     - at most 5
     - at least 10
     - at least 6
     - at most 8
     - at least 10
     -
   * - tt
     - 3.36
     - 13.72
     - 12.20
     - 2.00
     - 33.72
     - 32.5
   * - slow
     - 4.69
     - 13.90
     - 8.99
     - 1.76
     - 52.10
     - 12.5
   * - slow_cold
     - 4.53
     - 13.74
     - 11.67
     - 1.76
     - 59.38
     - 52.5
   * - fast
     - 1.40
     - 13.37
     - 14.62
     - 2.28
     - 22.47
     - 32.5
   * - sf
     - 3.25
     - 13.73
     - 12.13
     - 2.00
     - 32.37
     - 32.5
   * - fs
     - 3.38
     - 13.72
     - 12.26
     - 2.00
     - 35.34
     - 32.5
   * - tt, samples 1 to 6
     - 3.14 to 3.84
     - 13.68 to 13.73
     - 12.12 to 12.26
     - 2.00 to 2.02
     - 24.71 to 30.96
     - 12.5 to 47.5

The overlap was 0 ps in every run. The centre now reads 3.36% low at tt and 4.69% low at slow, against 1.47% and 4.14% before, because the schematic has neither the drawn wiring nor the drawn junctions that the trim counts on the larger switch. It is judged on the extracted block. The fault put the centre at 14.52 to 15.28 MHz (23.6 to 27.4%) and was caught. Each response run cost 1.62 to 2.45 core-minutes by ngspice's count, in a CI run that shared the machine with six other ngspice runs, and the CI took 1539 s (spec 743 s, faults 754 s, pytest 1098 s beside them).

The 5 ps reference of section 7.4 was run again on this design at tt, slow_cold and fast (``signoff sim signoff/csbpf.toml response --corner C --samples 0 --schematic --at window=342.5n --at tmax=5p --at rtol=1e-3``, netlist of commit 82e0ca1, 10.8 to 11.9 core-minutes a run). That netlist had the reset synchroniser's earlier RING source and smaller EN and RING inverters, which take part in the supply current only. The bench of the CI run above lies inside every band of section 7.4.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc bench / reference (MHz)
     - fc difference (%)
     - Image rejection difference (dB)
     - Gain difference (dB)
     - Gap bench / reference (ps)
     - Supply difference (%)
   * - tt
     - 19.327 / 19.338
     - -0.06
     - -0.004
     - -0.002
     - 33.72 / 33.48
     - +0.12
   * - slow_cold
     - 19.094 / 19.098
     - -0.02
     - -0.004
     - -0.009
     - 59.38 / 59.33
     - -0.02
   * - fast
     - 19.721 / 19.689
     - +0.16
     - +0.000
     - -0.011
     - 22.47 / 22.40
     - +0.23
