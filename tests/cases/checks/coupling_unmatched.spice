* A_N couples 0.20f to B and nothing to B_N
.subckt hand A A_N B B_N X X_N VDD VSS
Canb A_N B 0.20f
Cbnx B_N X 0.10f
Cbxn B X_N 0.12f
Cxvss X VSS 1.0f
Cxnvss X_N VSS 1.0f
.ends hand
