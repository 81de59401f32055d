* small RC-extracted netlist for the wiring-capacitance reader
.subckt small R0 H0 VSS
X0 R0__1 G H0__1 VSS sg13_lv_nmos w=2u l=0.13u
Rw0 R0 R0__1 3.5
Rw1 H0 H0__1 1.2
Cw0 R0__1 VSS 2.5e-15
Cw1 R0 R0__1 4e-15
Cw2 R0__1 H0__1 1.5f
Cw3 H0 VSS 0.01p
.ends small
