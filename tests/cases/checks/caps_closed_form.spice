* capacitors only: C(Q) = 1.3f, C(Q_N) = 1.3f, C(X) = 2.25f, C(X_N) = 2.25f
.subckt hand A A_N Q Q_N VDD VSS
Cq1 Q VSS 1.0f
Cq2 Q X 0.2f
Cq3 Q A 0.1f
Cn1 Q_N VSS 1.0f
Cn2 Q_N X_N 0.2f
Cn3 Q_N A_N 0.1f
Cx1 X VDD 2.0f
Cx2 X_N VDD 2.0f
Cxx X X_N 0.05f
.ends hand
