* size classes: every NMOS one grid step (5 nm) wider than the schematic's, every PMOS as drawn
.subckt uf_dp2lp_or2_1 A A_N B B_N Q Q_N VDD VSS
X0 VDD B m1 VDD sg13_lv_pmos w=0.5u l=0.13u
X1 y1 B_N m1 VDD sg13_lv_pmos w=0.5u l=0.13u
X2 y1 A x VSS sg13_lv_nmos w=0.505u l=0.13u
X3 y2 A_N x VSS sg13_lv_nmos w=0.505u l=0.13u
.ends uf_dp2lp_or2_1
