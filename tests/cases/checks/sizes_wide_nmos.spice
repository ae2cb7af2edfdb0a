* size classes: units written three ways; X3 is one grid step (5 nm) wider than the others
.subckt uf_dp2lp_or2_1 A A_N B B_N Q Q_N VDD VSS
X0 VDD B m1 VDD sg13_lv_pmos ad=0.2825p pd=2.13u as=0.2075p ps=1.33u w=0.5u l=0.13u pre_layout=0
X1 y1 B_N m1 VDD sg13_lv_pmos w=500n l=130n
X2 y1 A x VSS sg13_lv_nmos w=5e-07 l=1.3e-07
X3 y2 A_N x VSS sg13_lv_nmos w=0.505u l=0.13u
.ends uf_dp2lp_or2_1
