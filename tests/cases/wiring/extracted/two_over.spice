* nets a (45 fF) and b (32 fF) over the limit, a written first
.subckt two_over A B C VCC VEE
X0 B A C VEE npn13G2 Nx=1
Cw0 A VEE 45f
Cw1 B VEE 32f
Cw2 C VCC 12f
.ends
