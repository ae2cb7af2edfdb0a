* capacitors only: Q/Q_N 1.02 with Q larger, X/X_N 1.10 with X larger
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.02f
Cn Q_N VSS 1.0f
Cx X VSS 2.2f
Cxn X_N VSS 2.0f
.ends hand
