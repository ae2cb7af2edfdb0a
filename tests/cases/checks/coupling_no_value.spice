* a capacitor without its value
.subckt hand A A_N B B_N X X_N VDD VSS
Cbnx B_N X
Cbxn B X_N 0.09f
.ends hand
