CS-BPF profile: gm-cell alone
* ----------------------------------------------------------------------
* gm.sp   gm-cell driving the average load of its mixer nodes
* ----------------------------------------------------------------------
* Each mixer node sees one history pair at a time, so it is loaded with
* the effective C_tot of one node.

.include profile.inc
.include tones.inc

xgm IN_P IN_N M_P M_N IBIAS VDD VSS csbpf_gm
vdd VDD 0 {vdd}
vss VSS 0 0
ib IBIAS 0 50u
cp M_P 0 4p
cn M_N 0 4p

.options sparse reltol={rtol}
.tran 5p {tstop} 0 {tmax}
.control
set num_threads=1
run
rusage all
.endc
.end
