* fd_test_pair
.subckt fd_test_pair IN OUT VCC VEE
X0 VCC OUT VEE rppd l=2.05u w=1u b=0
X1 IN VEE VEE rppd l=1.285u w=0.5u b=0
Cw0 IN OUT 1.2e-16
.ends fd_test_pair
