* fd_test_mirror
.subckt fd_test_mirror VB VCC VEE
X0 VCC VB VEE rppd l=11.705u w=0.5u b=0
X1 ne VEE VEE rppd l=1.285u w=0.5u b=0
XQR VB VB ne VEE npn13g2 nx=3
Cw0 VB VEE 6.91041e-15
.ends fd_test_mirror
* fd_test_top
.subckt fd_test_top IN OUT VCC VEE
Xpair IN OUT VCC VEE fd_test_pair
Xmirror vb VCC VEE fd_test_mirror
X0 vb VEE VEE rppd l=1.285u w=0.5u b=0
.ends fd_test_top
* fd_test_pair
.subckt fd_test_pair IN OUT VCC VEE
X0 VCC nc VEE rppd l=2.05u w=1u b=0
X1 ne VEE VEE rppd l=1.285u w=0.5u b=0
X2 OUT VEE VEE rppd l=5.955u w=0.5u b=0
XQA VCC IN OUT VEE npn13g2 nx=1
XQB nc IN ne VEE npn13g2 nx=1
.ends fd_test_pair
