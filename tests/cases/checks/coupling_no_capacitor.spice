* a resistor and no capacitor
.subckt hand A A_N B B_N X X_N VDD VSS
Rbx B X 1k
.ends hand
