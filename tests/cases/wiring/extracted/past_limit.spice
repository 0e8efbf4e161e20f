* net a at 30.01 fF, from two capacitors
.subckt past_limit A B VCC VEE
X0 VCC A B VEE npn13G2 Nx=1
Cw0 A VEE 10f
Cw1 A B 20.01f
.ends
