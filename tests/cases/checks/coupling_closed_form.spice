* mirror coupling in closed form: B_N-X 0.67f against B-X_N 0.09f is the largest difference, 0.58f
.subckt hand A A_N B B_N X X_N VDD VSS
Cbnx B_N X 0.67f
Cbxn B X_N 0.09f
Cbvdd B VDD 0.40f
Cbnvdd B_N VDD 0.30f
Cax A X 0.10f
Caxn A X_N 0.12f
Cxvss X VSS 1.0f
Cxnvss X_N VSS 1.0f
Cavss A VSS 0.5f
Cxxn X X_N 0.05f
Canb A_N B 0.20f
Cxg X 0 0.03f
.ends hand
