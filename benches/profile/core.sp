CS-BPF profile: core alone
* ----------------------------------------------------------------------
* core.sp   Charge-sharing core with ideal phases and transconductor
* ----------------------------------------------------------------------
* The transconductor gives 1.8 mS per side from the differential input
* and holds each mixer node at V_CM through 10 kohm.

.include profile.inc
.include phases.inc
.include tones.inc

xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 R0 R1 R2 R3 R4 R5 R6 R7 M_P M_N P0 P1 P2 P3 P4 P5 P6 P7 VSS csbpf_core
vss VSS 0 0
vcm CM 0 {vdd / 4}
gp CM M_P IN_P IN_N 1.8m
gn CM M_N IN_N IN_P 1.8m
rp M_P CM 10k
rn M_N CM 10k
cl0 OUT0 0 50f
cl1 OUT1 0 50f
cl2 OUT2 0 50f
cl3 OUT3 0 50f
cl4 OUT4 0 50f
cl5 OUT5 0 50f
cl6 OUT6 0 50f
cl7 OUT7 0 50f

.ic v(OUT0)={vdd / 4} v(OUT1)={vdd / 4} v(OUT2)={vdd / 4} v(OUT3)={vdd / 4}
.ic v(OUT4)={vdd / 4} v(OUT5)={vdd / 4} v(OUT6)={vdd / 4} v(OUT7)={vdd / 4}
.ic v(R0)={vdd / 4} v(R1)={vdd / 4} v(R2)={vdd / 4} v(R3)={vdd / 4}
.ic v(R4)={vdd / 4} v(R5)={vdd / 4} v(R6)={vdd / 4} v(R7)={vdd / 4}

.options sparse reltol={rtol}
.tran 5p {tstop} 0 {tmax}
.control
set num_threads=1
run
rusage all
.endc
.end
