* small RC-extracted gm-cell for the finger and node readers
.subckt csbpf_gm IN_P IN_N M_P M_N IBIAS VDD VSS
X0 M_P__1 GN_P VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u
+ w=2.5u l=1u
X1 VSS GN_P__2 M_P__2 VSS sg13_lv_nmos w=2.5u l=1u
X2 M_P CMC__1 VSS VSS sg13_lv_nmos w=3.5u l=1u
X3 M_N CMC__2 VSS VSS sg13_lv_nmos w=3.5u l=1u
X4 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=1u
R0 M_P M_P__1 2.1
R1 M_P M_P__2 1.9
R2 GN_P GN_P__2 40
R3 CMC__1 CMC__2 12
C0 M_P__1 VSS 1.2f
C1 VCM__3 VSS 0.4f
.ends csbpf_gm
