* the sides of coupling_true_side.spice swapped: B_N couples 0.50f to X, B only 0.20f to X_N
.subckt hand A A_N B B_N X X_N VDD VSS
Cbxn B X_N 0.20f
Cbnx B_N X 0.50f
Cxvss X VSS 1.0f
Cxnvss X_N VSS 1.0f
Cavdd A VDD 0.3f
Canvdd A_N VDD 0.3f
.ends hand
