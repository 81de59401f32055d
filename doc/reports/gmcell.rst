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
