* a net that Magic left with an internal name
.subckt hand A A_N B B_N X X_N VDD VSS
Cbnx B_N X 0.10f
Cbxn B X_N 0.10f
Cint a_36_12# VSS 0.05f
.ends hand
