* capacitors only: C(Q) / C(Q_N) = 1.0501, just past 1.05
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.0501f
Cn Q_N VSS 1.0f
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
