* csbpf_core stand-in with known capacitances, for the node-capacitance bench
.subckt csbpf_core H0 H1 H2 H3 H4 H5 H6 H7 R0 R1 R2 R3 R4 R5 R6 R7 M_P M_N
+ P0 P1 P2 P3 P4 P5 P6 P7 VSS
CH0 H0 VSS 100f
CH1 H1 VSS 101f
CH2 H2 VSS 102f
CH3 H3 VSS 103f
CH4 H4 VSS 104f
CH5 H5 VSS 105f
CH6 H6 VSS 106f
CH7 H7 VSS 107f
CR0 R0 VSS 10f
CR1 R1 VSS 11f
CR2 R2 VSS 12f
CR3 R3 VSS 13f
CR4 R4 VSS 14f
CR5 R5 VSS 15f
CR6 R6 VSS 16f
CR7 R7 VSS 17f
CMP M_P VSS 5f
CMN M_N VSS 6f
CX R0 H0 2f
CG R1 P1 3f
.ends csbpf_core
