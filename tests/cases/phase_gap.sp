Phase generator gap, lumped line loads
* ----------------------------------------------------------------------
* phase_gap.sp   Free-running phase generator into lumped line loads
* ----------------------------------------------------------------------
* The test writes corner.inc (kit sections, temperature), load.inc (vdd,
* and cline, the largest phase line load of the record) and phases.spice
* (the phase generator rendered from the record). RSTB is released once,
* and the ring runs free for the rest of the transient.

.include corner.inc
.include load.inc
.include phases.spice

.param tck = 1.25n
.param edge = 30p
.param delay = 0.5n
.param release = 1n

xdut CK CKB RSTB P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS csbpf_phases
c0 P0 0 {cline}
c1 P1 0 {cline}
c2 P2 0 {cline}
c3 P3 0 {cline}
c4 P4 0 {cline}
c5 P5 0 {cline}
c6 P6 0 {cline}
c7 P7 0 {cline}

* supplies, clock and reset
vdd VDD 0 {vdd}
vss VSS 0 0
vck CK 0 pulse(0 {vdd} {delay} {edge} {edge} {tck / 2 - edge} {tck})
vckb CKB 0 pulse({vdd} 0 {delay} {edge} {edge} {tck / 2 - edge} {tck})
vrst RSTB 0 pwl(0 0 {release} 0 {release + edge} {vdd})

.options klu
.control
set num_threads=1
set numdgt=12
option numdgt=12
set wr_singlescale
set wr_vecnames
tran 5p 17.8n 0 10p
wrdata phase_gap.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vdd)
.endc
.end
