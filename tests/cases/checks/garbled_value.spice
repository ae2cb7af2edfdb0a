* a capacitor value that is not a number
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.0f
Cn Q_N VSS 1.0q
Cx X VSS 2.0f
Cxn X_N VSS 2.0f
.ends hand
