* net a at exactly 30 fF, from two capacitors
.subckt at_limit A B VCC VEE
X0 VCC A B VEE npn13G2 Nx=1
Cw0 A VEE 10f
Cw1 A B 20f
.ends
