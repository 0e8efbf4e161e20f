* fd_test_pair, extracted by Magic
.subckt fd_test_pair IN OUT VB VCC VEE
X0 nc IN ne VEE npn13G2 Nx=2
X1 VCC nc VEE rppd l=1.675u w=1u b=0
X2 OUT VB VEE VEE npn13G2 Nx=1
Cw0 IN OUT 2e-15
Cw1 IN VEE 10e-15
Cw2 nc VCC 3.5e-15
Cw3 OUT VEE 1.5e-15
Cw4 VB VEE 40e-15
Cw5 net_1_2 IN 1e-15
.ends
