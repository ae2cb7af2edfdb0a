* an element the check does not read
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.0f
Cn Q_N VSS 1.0f
Lx X VSS 1n
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
