CS-BPF profile: phase generator alone
* ----------------------------------------------------------------------
* phases.sp   Latch ring and drivers with lumped phase line loads
* ----------------------------------------------------------------------
* CK and RSTB are those of the response bench, at 48% duty throughout.

.include profile.inc

.param tck = 1.25n
.param edge = 30p
xph CK CKB RSTB P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS csbpf_phases
vdd VDD 0 {vdd}
vss VSS 0 0
vck CK 0 pulse(0 {vdd} 0.5n {edge} {edge} {0.48 * tck - edge} {tck})
vckb CKB 0 pulse({vdd} 0 0.5n {edge} {edge} {0.48 * tck - edge} {tck})
vrst RSTB 0 pwl(0 0 2n 0 {2n + edge} {vdd})
c0 P0 0 {cline}
c1 P1 0 {cline}
c2 P2 0 {cline}
c3 P3 0 {cline}
c4 P4 0 {cline}
c5 P5 0 {cline}
c6 P6 0 {cline}
c7 P7 0 {cline}

.options sparse reltol={rtol}
.tran 5p {tstop} 0 {tmax}
.control
set num_threads=1
run
rusage all
.endc
.end
