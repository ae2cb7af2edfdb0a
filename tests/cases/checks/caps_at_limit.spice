* capacitors only: C(Q) / C(Q_N) = 1.05 exactly, the X pair equal
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.05f
Cn Q_N VSS 1.0f
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
