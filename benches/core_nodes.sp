Core node capacitance
* ----------------------------------------------------------------------
* core_nodes.sp   Total capacitance of every core node
* ----------------------------------------------------------------------
* Every phase is held low, every node sits at 0.3 V, and each node in turn
* gets a 1 V AC drive while the others are AC ground.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include csbpf_core.spice

xcore H0 H1 H2 H3 H4 H5 H6 H7 R0 R1 R2 R3 R4 R5 R6 R7 M_P M_N
+ P0 P1 P2 P3 P4 P5 P6 P7 VSS csbpf_core

* supplies and phases
vss VSS 0 0
vp0 P0 0 0
vp1 P1 0 0
vp2 P2 0 0
vp3 P3 0 0
vp4 P4 0 0
vp5 P5 0 0
vp6 P6 0 0
vp7 P7 0 0

* node drives
vh0 H0 0 dc 0.3 ac 0
vh1 H1 0 dc 0.3 ac 0
vh2 H2 0 dc 0.3 ac 0
vh3 H3 0 dc 0.3 ac 0
vh4 H4 0 dc 0.3 ac 0
vh5 H5 0 dc 0.3 ac 0
vh6 H6 0 dc 0.3 ac 0
vh7 H7 0 dc 0.3 ac 0
vr0 R0 0 dc 0.3 ac 0
vr1 R1 0 dc 0.3 ac 0
vr2 R2 0 dc 0.3 ac 0
vr3 R3 0 dc 0.3 ac 0
vr4 R4 0 dc 0.3 ac 0
vr5 R5 0 dc 0.3 ac 0
vr6 R6 0 dc 0.3 ac 0
vr7 R7 0 dc 0.3 ac 0
vm_p M_P 0 dc 0.3 ac 0
vm_n M_N 0 dc 0.3 ac 0

.options klu
.control
set num_threads=1
foreach node h0 h1 h2 h3 h4 h5 h6 h7 r0 r1 r2 r3 r4 r5 r6 r7 m_p m_n
  alter @v{$node}[acmag] = 1
  ac lin 1 10meg 10meg
  let total_ff = -imag(v{$node}#branch) / (2 * pi * 10e6) * 1e15
  echo "c_$node = $&total_ff"
  alter @v{$node}[acmag] = 0
  destroy all
end
.endc
.end
