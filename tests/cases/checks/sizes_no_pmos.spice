* size classes: the PMOS are missing
.subckt uf_dp2lp_or2_1 A A_N B B_N Q Q_N VDD VSS
X2 y1 A x VSS sg13_lv_nmos w=0.5u l=0.13u
X3 y2 A_N x VSS sg13_lv_nmos w=0.5u l=0.13u
.ends uf_dp2lp_or2_1
