* capacitors only: Q/Q_N 1.10 with Q_N larger, X/X_N 1.02 with X_N larger
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.0f
Cn Q_N VSS 1.1f
Cx X VSS 2.0f
Cxn X_N VSS 2.04f
.ends hand
