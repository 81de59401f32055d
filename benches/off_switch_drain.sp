Off-switch drain capacitance
* ----------------------------------------------------------------------
* off_switch_drain.sp   Drain capacitance of an off rotation switch
* ----------------------------------------------------------------------
* One 13 um, 2-finger lv NMOS, gate low, both sides at 0.3 V. The drain
* diffusion is one contacted strip per switch (2.47 um2), as in the
* switch matrix where each R strip is shared by two switches.

.lib cornerMOSlv.lib mos_tt

vg g 0 0
vs s 0 0.3
vd d 0 dc 0.3 ac 1
vb b 0 0
xm1 d g s b sg13_lv_nmos w=13u l=0.13u ng=2 ad=2.47p pd=13.76u as=2.47p ps=13.76u

.control
set num_threads=1
ac lin 1 100meg 100meg
let drain_ff = -imag(vd#branch) / (2 * pi * 100e6) * 1e15
print drain_ff
.endc
.end
