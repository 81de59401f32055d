CS-BPF phase generator start-up
* ----------------------------------------------------------------------
* startup.sp   Ring start-up after RSTB releases across a CK period
* ----------------------------------------------------------------------
* The runner writes corner.inc (kit sections, temperature) and load.inc
* (vdd, and cline, the largest phase line load of the design record).
* RSTB is released four times: 10 ps and 120 ps after a rising CK edge,
* which fall either side of the instant where the first synchroniser
* stage stops taking the release at that edge (CKI lags CK by the clock
* buffer), and at 0.3 and 0.6 of the CK period. Each release runs 14 CK periods and is followed
* by two periods of reset.

.include corner.inc
.include load.inc
.include csbpf.spice

.param tck = 1.25n
.param edge = 30p
.param delay = 0.5n
.param segment = {16 * tck}
.param run = {14 * tck}
.param first = {delay + 2 * tck}

xdut CK CKB RSTB P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS csbpf_phases
c0 P0 0 {cline}
c1 P1 0 {cline}
c2 P2 0 {cline}
c3 P3 0 {cline}
c4 P4 0 {cline}
c5 P5 0 {cline}
c6 P6 0 {cline}
c7 P7 0 {cline}

* supplies and clock
vdd VDD 0 {vdd}
vss VSS 0 0
vck CK 0 pulse(0 {vdd} {delay} {edge} {edge} {tck / 2 - edge} {tck})
vckb CKB 0 pulse({vdd} 0 {delay} {edge} {edge} {tck / 2 - edge} {tck})

* releases, each one segment after the last
.param r1 = {first + 10p}
.param r2 = {first + segment + 120p}
.param r3 = {first + 2 * segment + 0.3 * tck}
.param r4 = {first + 3 * segment + 0.6 * tck}
vrst RSTB 0 pwl(0 0
+ {r1} 0 {r1 + edge} {vdd} {r1 + run} {vdd} {r1 + run + edge} 0
+ {r2} 0 {r2 + edge} {vdd} {r2 + run} {vdd} {r2 + run + edge} 0
+ {r3} 0 {r3 + edge} {vdd} {r3 + run} {vdd} {r3 + run + edge} 0
+ {r4} 0 {r4 + edge} {vdd} {r4 + run} {vdd} {r4 + run + edge} 0)

.options klu
.control
set num_threads=1
set numdgt=12
option numdgt=12
set wr_singlescale
set wr_vecnames
tran 5p 83n 0 20p
wrdata startup.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(rstb)
rusage time
.endc
.end
