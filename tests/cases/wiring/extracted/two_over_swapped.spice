* nets a (45 fF) and b (32 fF) over the limit, b written first
.subckt two_over_swapped A B C VCC VEE
X0 A B C VEE npn13G2 Nx=1
Cw0 B VEE 32f
Cw1 C VCC 12f
Cw2 A VEE 45f
.ends
