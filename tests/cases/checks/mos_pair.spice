* one off NMOS drain on each output rail, gates on A (0 in precharge); Q_N carries 0.1f more
.subckt hand A A_N Q Q_N VDD VSS
X1 Q A VSS VSS sg13_lv_nmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
X2 Q_N A VSS VSS sg13_lv_nmos ad=0.2825p pd=2.13u as=0.2825p ps=2.13u w=0.5u l=0.13u pre_layout=0
Cq Q VSS 0.2f
Cn Q_N VSS 0.3f
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
