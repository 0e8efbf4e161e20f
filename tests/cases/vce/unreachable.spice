* fd_test_pair
.subckt fd_test_pair IN OUT VCC VEE
X0 VCC nc VEE rppd l=2.05u w=1u b=0
X1 ne VEE VEE rppd l=1.285u w=0.5u b=0
X2 OUT VEE VEE rppd l=5.955u w=0.5u b=0
XQA VCC IN OUT VEE npn13g2 nx=1
XQB nfloat IN ne VEE npn13g2 nx=1
.ends fd_test_pair
