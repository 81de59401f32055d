CS-BPF response
* ----------------------------------------------------------------------
* response.sp   Phases, supply and filter response of csbpf
* ----------------------------------------------------------------------
* Stand-in for the gm-cell, which is not drawn yet: a bench transconductor
* of 3 mS per side with 10 kohm to 0.3 V drives IN_P and IN_N, which are
* the mixer nodes of the block until then.

.param tck = 1.25n
.param edge = 30p
.param delay = 0.5n
.param duty = 0.5
.param release = 2n
.param gm = 3m
.param ro = 10k
.param vin = 10m

xdut IN_P IN_N OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 CK CKB RSTB IBIAS VDD VSS csbpf

* supplies and controls
vdd VDD 0 {vdd}
vss VSS 0 0
vck CK 0 pulse(0 {vdd} {delay} {edge} {edge} {duty * tck - edge} {tck})
vckb CKB 0 pulse({vdd} 0 {delay} {edge} {edge} {duty * tck - edge} {tck})
vrst RSTB 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rbias IBIAS 0 1g

* wanted tones at 170, 180 and 190 MHz, image tone at 230 MHz
vt1 S1 0 sin(0 {vin} 170meg)
vt2 S2 S1 sin(0 {vin} 180meg)
vt3 S3 S2 sin(0 {vin} 190meg)
vt4 S4 S3 sin(0 {vin} 230meg)
vcm CM 0 0.3
gp CM IN_P S4 0 {gm / 2}
gn IN_N CM S4 0 {gm / 2}
rp IN_P CM {ro}
rn IN_N CM {ro}

* history and rotating nodes start at the common mode
.ic v(OUT0)=0.3 v(OUT1)=0.3 v(OUT2)=0.3 v(OUT3)=0.3 v(OUT4)=0.3 v(OUT5)=0.3 v(OUT6)=0.3 v(OUT7)=0.3
.ic v(xdut.R0)=0.3 v(xdut.R1)=0.3 v(xdut.R2)=0.3 v(xdut.R3)=0.3
.ic v(xdut.R4)=0.3 v(xdut.R5)=0.3 v(xdut.R6)=0.3 v(xdut.R7)=0.3

* Sparse, not KLU. With KLU the operating point failed at -40 C while the
* history and rotating nodes float in reset, and in a mismatch sample at tt
* a singular PSP noise node left the run crawling for over 8 minutes. Sparse
* ran both in under a minute.
.options sparse
.control
set num_threads=1
set numdgt=12
option numdgt=12
set wr_singlescale
set wr_vecnames

* CK duty at the two ends of its tolerance
alterparam duty = 0.48
reset
tran 5p 31.5n 0 20p
wrdata duty48.txt v(xdut.P0) v(xdut.P1) v(xdut.P2) v(xdut.P3) v(xdut.P4) v(xdut.P5) v(xdut.P6) v(xdut.P7) i(vdd)
alterparam duty = 0.52
reset
tran 5p 31.5n 0 20p
wrdata duty52.txt v(xdut.P0) v(xdut.P1) v(xdut.P2) v(xdut.P3) v(xdut.P4) v(xdut.P5) v(xdut.P6) v(xdut.P7) i(vdd)
rusage time
.endc
.end
