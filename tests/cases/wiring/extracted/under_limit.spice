* every signal net under the limit
.subckt under_limit A B VCC VEE
X0 VCC A B VEE npn13G2 Nx=1
Cw0 A VEE 12f
Cw1 B VEE 4.5f
.ends
