* two capacitors in parallel between B_N and X, one written the other way round: 0.67f in all
.subckt hand A A_N B B_N X X_N VDD VSS
Cbnx1 B_N X 0.40f
Cbnx2 X B_N 0.27f
Cbxn B X_N 0.09f
Cxvss X VSS 1.0f
Cxnvss X_N VSS 1.0f
.ends hand
