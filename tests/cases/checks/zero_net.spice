* X_N is present but carries no capacitance
.subckt hand A A_N Q Q_N VDD VSS
Cq Q VSS 1.0f
Cn Q_N VSS 1.0f
Cx X VSS 2.0f
Rxn X_N VSS 10k
.ends hand
