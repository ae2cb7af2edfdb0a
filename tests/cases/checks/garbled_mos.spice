* a MOS line with three nets
.subckt hand A A_N Q Q_N VDD VSS
X1 Q A VSS sg13_lv_nmos w=0.5u l=0.13u
Cq Q VSS 1.0f
Cn Q_N VSS 1.0f
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
