* a capacitor value that cannot be read
.subckt garbled A B VCC VEE
X0 VCC A B VEE npn13G2 Nx=1
Cw0 A VEE 1O.5f
.ends
