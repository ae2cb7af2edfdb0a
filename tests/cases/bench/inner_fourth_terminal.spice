* uf_case_or2: sub_x and well_m appear only as a fourth terminal
.subckt uf_case_or2 A A_N B B_N Q Q_N VDD VSS
X0 Q A x VSS sg13_lv_nmos w=0.5u l=0.13u
X1 x B Q_N sub_x sg13_lv_nmos w=0.5u l=0.13u
M2 Q_N A_N VDD well_m sg13_lv_pmos w=0.5u l=0.13u
C0 x VSS 0.1f
.ends
