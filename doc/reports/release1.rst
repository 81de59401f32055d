==============================================
Release 1: filter code, step model and proof
==============================================

1. Design
=========

The filter code follows "A High IIP2 SAW-Less Superheterodyne Receiver With Multistage Harmonic Rejection", Section IV. ``scurel/filter.py`` holds the quadrature filter (eqs. 1 and 4), the 8/8 filter (eqs. 7 and 8), the general M/N form with its harmonic response (eqs. 15 to 18), the ratio solve and the closed-form gain. The ratio a = C_H/(C_H + C_R) is solved from the wanted IF and the step rate with eq. 8. C_tot is solved from the wanted gain at the plan's gm of 3 mS with 0.245 gm Ts / (C_tot (1 - |p|)), where 0.245 is a quarter of the sinc of the wanted tone over one step, and the step model of the ideal filter confirms it. A target that the 8/8 filter cannot reach stops with an error and writes no record.

``scurel/model.py`` is the step-level charge model. It carries eight C_H, eight C_R and the two gm output nodes (C_M) as 18 states. In step n every R_j shares with H((j+n) mod 8), M_P with H(n mod 8) and M_N with H((n+4) mod 8). Each node may have its own capacitance, g_o drains the two active groups, and incomplete settling leaves a fraction of each capacitor's distance from the shared voltage. The mixer integrates the gm current over the whole step. The response to any input frequency is the periodic steady state of the eight-step system, solved directly, and a time-domain run gives per-step samples for the measurement tests.

``scurel/measure.py`` reads the per-step samples and the phase waveforms of a bench and gives the figures of the specification. V_C is summed at e^(+j h pi/4), the centre comes from the first-order fit, the image tone is moved back to -IF along that fit, and the gain is the weakest differential output at the +IF bin. The phase gap and overlap are measured only after the pulse check (one pulse per LO period on every phase, Ts - 100 ps to Ts + 100 ps wide at VDD/2). ``python -m scurel measure response`` prints the figures for a bench's post script.

The ideal-switch proof (``scurel/proof.py``, ``templates/ideal_88.spice.j2``) writes an ngspice deck with eight C_H, eight C_R, 64 ``sw`` switches of 1 ohm on ideal phases (gap of a tenth of a step) and PWL current packets in the middle of each step. The paper's example is driven with ideal packets, the design points with packets equal to the integral of the input over the step. The samples are read in the gap after each step by the measurement code.

2. Filter table
===============

The table below is printed by ``python -m scurel paper`` (``make paper``) at commit e12d28f. The 8/8 and 8/16 rows are eqs. 8, 16 and 17. The design-point harmonic columns are the step model at 580 and 620 MHz, which differ because the two tones fall on the two 3rd-harmonic modes, whose poles lie at different distances from the IF, and because the integration over one step weights them differently.

.. list-table::
   :header-rows: 1

   * - Case
     - a
     - fIF (MHz)
     - Image rejection (dB)
     - HR3 (dB)
     - HR5 (dB)
   * - Paper 8/8, C_R 1 pF, C_H 31.4 pF, fs 8 GHz
     - 0.96914
     - 28.04
     - 14.1
     - 17.8
     - 17.8
   * - Paper 8/16, same values
     - 0.96914
     - 15.07
     - 19.7
     - 22.9
     - 22.9
   * - Design point 8/8, fs 1.6 GHz, IF 20 MHz
     - 0.89221
     - 20.00
     - 14.8
     - 17.8 (580 MHz)
     - 20.5 (620 MHz)

The paper prints 22 dB for the 3rd and 5th harmonics of its 8/16 example, against 22.9 dB from eq. 17. This is a comparison only. At the design point the pole radius is 0.9714 and the -3 dB bandwidth is 14.8 MHz.

3. Ideal-switch proof
=====================

The following table is from the same run. Its limits are those of the release (1% and 0.5 dB at the paper's example) and tighter ones where the code and the simulation model the same thing. Every row passed.

.. list-table::
   :header-rows: 1

   * - Case
     - Quantity
     - ngspice
     - Code
     - Difference
     - Limit
   * - Paper 8/8
     - fc against eq. 8
     - 28.0366 MHz
     - 28.0365 MHz
     - +0.0005%
     - 1%
   * - Paper 8/8
     - image rejection against H88
     - 14.1202 dB
     - 14.1200 dB
     - +0.0002 dB
     - 0.5 dB
   * - Paper 8/8
     - \|H\| at +20, +30, +40 and -30 MHz against H88
     -
     -
     - -0.0004 to -0.0006 dB
     - 0.5 dB
   * - 8/8 at 20 MHz
     - fc, image rejection, gain against the step model
     - 20.0365 MHz, 14.9310 dB, 12.0761 dB
     - 20.0360 MHz, 14.9037 dB, 12.0761 dB
     - +0.0024%, +0.027 dB, 0.000 dB
     - 0.2%, 0.5 dB, 0.1 dB
   * - 8/8 at 10 MHz
     - fc, image rejection, gain against the step model
     - 10.0100 MHz, 14.3856 dB, 17.5064 dB
     - 10.0099 MHz, 14.3732 dB, 17.5071 dB
     - +0.0003%, +0.012 dB, -0.0007 dB
     - 0.2%, 0.5 dB, 0.1 dB
   * - 8/8 at 40 MHz
     - fc, image rejection, gain against the step model
     - 40.1180 MHz, 16.0827 dB, 7.2769 dB
     - 40.1180 MHz, 16.0237 dB, 7.2778 dB
     - 0.0000%, +0.059 dB, -0.0009 dB
     - 0.2%, 0.5 dB, 0.1 dB
   * - 8/8 at 20 MHz, single tones at 180, 580 and 620 MHz
     - HR3 of OUT0 - OUT4 at 580 and 620 MHz against the step model
     - 17.8147 dB, 20.4941 dB
     - 17.8151 dB, 20.4937 dB
     - -0.0004 dB, +0.0005 dB
     - 0.2 dB
   * - 8/8 at 20 MHz, switches of 318 ohm (4.6 time constants)
     - fc against the model's settling residue e^-4.6
     - 19.9079 MHz
     - 19.9083 MHz
     - -0.002%
     - 0.05%

The design points use C_tot = 4 pF and gm = 3 mS. The gain rows at 10, 20 and 40 MHz are also the closed form (17.5071, 12.0761 and 7.2778 dB), so the tool's gain prediction holds where the plan's fixed constant of 8.7 gm Ts / C_tot would be 5.3 dB low at 10 MHz and 4.9 dB high at 40 MHz. The image rows differ by up to 0.06 dB because the simulation reads the image one bin beyond -IF and moves it back along the fit, while the model reads it at -IF directly. The whole command took 31 s of wall time and 41 s of processor time (0.7 core-minutes) on this machine. pytest runs the same comparisons in ``tests/test_proof.py``.

4. Design command
=================

``python -m scurel design --if 20e6 --fs 1.6e9 --gain-db 10`` printed the following at commit ae556ea, whose sizing code is unchanged at e12d28f.

.. code-block:: text

   a                    0.89221
   C_H/C_R              8.278
   C_tot effective      5.080 pF for 10 dB at gm 3 mS (closed form 5.080 pF)
   unit side            7.11 um (77.0 fF)
   C_R units            6
   C_H units            57
   drawn-ratio fc       19.97 MHz (-0.15%)
   Step model of the drawn core, C_M 26.4 fF, g_o 100 uS, settling residue 0.0050:
   fc                   20.18 MHz (+0.91%)
   image rejection      14.0 dB
   HR3                  17.0 dB
   gain                 8.9 dB
   record               /tmp/r10.json

The second block is the step model of the drawn core with the first-cut parasitic estimate, a first-cut g_o of 100 uS per side (the 87 to 110 uS found at L = 0.5 um in the plan review) and the residue of the 5.3 time constants that the switches will be sized for. In this case the losses take 1.1 dB of gain and 0.9 dB of image rejection, and C_M moves fc up by about 0.5% for every 10 fF. The gm sizing and the parasitic fixed point of the next issue are meant to close both, so the first cut leaves them open.

The default target is now 12 dB at tt, the rule of the plan's second review. It gives C_tot = 4.035 pF, a unit of 6.17 um and 59 C_H units, close to the plan's operating point, and the step model of the drawn core predicts 20.35 MHz (+1.73%), 13.7 dB, 16.8 dB and 10.7 dB. The core drawn from it passed drc, lvs and pex with all four faults caught, at 54,014 um2 (``.ci/run`` on a clean clone at commit 8e94fbe). The core report still holds the figures of the 6.14 um unit.

5. Findings
===========

The following points differ from the plan or limit the benches to come. Each is in ``signoff/pending`` or in the listed tests.

.. list-table::
   :header-rows: 1

   * - Point
     - Evidence
     - Consequence
   * - The gain constant at 20 MHz is 8.57 gm Ts / C_tot, not 8.7.
     - Step model, closed form and ideal-switch run agree to 0.001 dB.
     - The plan's 12.1 dB at 3 mS and 4 pF is right. Its 8.7 is not used.
   * - Incomplete settling by e^-4.6 moves fc by -0.46%, not -1.0%.
     - Step model and an ngspice run with 318 ohm switches agree to 0.002%.
     - The plan's settling line of the fc budget is conservative by about two.
   * - The mixer's integration over one step tilts the response, and the fit reads fc 0.18% high at the design point.
     - Step model with and without the sinc (20.036 against 20.000 MHz).
     - A systematic part of the fc budget that the ratio solve does not yet take out.
   * - 160 settling steps leave about 1% of the turn-on transient.
     - fc moves by up to 0.16% over 20 fixed-seed tone phases, and by 0.0015% and 0.00001% after 320 and 480 steps.
     - Listed miss ``settling_window``. The response bench should settle for 480 steps.
   * - The image tone at -30 MHz shares the +/-30 MHz bins with the wanted tone at +30 MHz.
     - With 3% gain error on one output, the image figure moves by 0.12 to 0.37 dB, against under 0.001 dB with the image at -40 MHz. The IM3 product of the +10 and +20 MHz tones also lands at +30 MHz.
     - Listed miss ``tone_collision``. The response bench should move one of the two tones.
   * - The measurement refuses data whose time points print as equal.
     - wrdata prints 8 decimals unless ``set numdgt=12`` is given.
     - Every bench sets ``numdgt=12`` before ``wrdata``, as the proof deck does.
   * - The window must open in a gap between phases.
     - A start on a rising edge changes the pulse count of that phase, and the check fails.
     - The response bench starts its window at a step boundary.
   * - A fall of P_k in the last cycle whose partner rise comes after the window is left out of the gap check.
     - Read in the code of the pulse check. A wrong order in that cycle alone would go unseen.
     - Not mended. Every earlier cycle of the window is checked.
