* B couples 0.50f to X_N, and its image B_N only 0.20f to X
.subckt hand A A_N B B_N X X_N VDD VSS
Cbxn B X_N 0.50f
Cbnx B_N X 0.20f
Cxvss X VSS 1.0f
Cxnvss X_N VSS 1.0f
Cavdd A VDD 0.3f
Canvdd A_N VDD 0.3f
.ends hand
