CS-BPF phase lines: gap at every gate tap of the extracted core
* ----------------------------------------------------------------------
* phase_taps.sp   Phase generator driving the extracted core's lines
* ----------------------------------------------------------------------
* The runner writes corner.inc, load.inc (vdd and the route allowance
* croute on each line), generator.inc, core.inc (the extracted csbpf_core)
* and control.inc, which runs the transient and writes the labelled end
* and every gate tap of the phase lines. The history and mixer nodes are held at VDD/4, so every
* switch gate sees its channel as in the filter, and each rotating node
* has 1 Gohm to VDD/4 for its operating point in reset.

.include corner.inc
.include load.inc
.include generator.inc
.include core.inc

.param tck    = 1.25n
.param edge   = 30p
.param delay  = 0.5n
.param switch = 13
.param tmax   = 5p
.param rtol   = 1e-3

xdut CK CKB RSTB P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS csbpf_phases
xcore H0 H1 H2 H3 H4 H5 H6 H7 R0 R1 R2 R3 R4 R5 R6 R7 M_P M_N P0 P1 P2 P3 P4 P5 P6 P7 VSS csbpf_core
cr0 P0 0 {croute}
cr1 P1 0 {croute}
cr2 P2 0 {croute}
cr3 P3 0 {croute}
cr4 P4 0 {croute}
cr5 P5 0 {croute}
cr6 P6 0 {croute}
cr7 P7 0 {croute}

* history and mixer nodes
vcm CM 0 {vdd / 4}
vh0 H0 CM 0
vh1 H1 CM 0
vh2 H2 CM 0
vh3 H3 CM 0
vh4 H4 CM 0
vh5 H5 CM 0
vh6 H6 CM 0
vh7 H7 CM 0
vmp M_P CM 0
vmn M_N CM 0
rr0 R0 CM 1g
rr1 R1 CM 1g
rr2 R2 CM 1g
rr3 R3 CM 1g
rr4 R4 CM 1g
rr5 R5 CM 1g
rr6 R6 CM 1g
rr7 R7 CM 1g

* supplies, clock and reset
vdd VDD 0 {vdd}
vss VSS 0 0
vck52 CK CK48 pulse(0 {vdd} {delay} {edge} {edge} {0.52 * tck - edge} {tck} {switch})
vck48 CK48 0 pulse(0 {vdd} {delay + switch * tck} {edge} {edge} {0.48 * tck - edge} {tck})
vckb52 CKB CKB48 pulse({vdd} 0 {delay} {edge} {edge} {0.52 * tck - edge} {tck} {switch})
vckb48 CKB48 0 pulse(0 {-vdd} {delay + switch * tck} {edge} {edge} {0.48 * tck - edge} {tck})
vrst RSTB 0 pwl(0 0 2n 0 {2n + edge} {vdd})

.options klu reltol={rtol}
.tran 1p 27.5n 0 {tmax}

.include control.inc
.end
