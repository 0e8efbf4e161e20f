* fd_test_pair
.subckt fd_test_pair IN OUT VCC VEE
X0 VCC nc VEE rppd l=2.05u w=1u b=0
X1 ne VEE VEE rppd l=1.285u w=0.5u b=0
X2 OUT VEE VEE rppd l=5.955u w=0.5u b=0
XQA VCC IN OUT VEE npn13g2 nx=1
XQB nc IN ne VEE npn13g2 nx=1
Cw0 IN VCC 1.2e-16
Cw1 VEE nc 1.77625e-15
Cw2 VEE ne 3.90688e-15
.ends fd_test_pair
