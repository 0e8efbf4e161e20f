** hand-written bias mirror netlist whose reference transistor carries m= instead of Nx=
.subckt fd_bias_mirror VB SP SN CP CN MP MN VCC VEE
*.PININFO VB:O SP:B SN:B CP:B CN:B MP:B MN:B VCC:B VEE:B
.param unused=1
XQDA VCC VCC N1 VEE npn13G2 Nx=1
XQDB N1 N1 NH VEE npn13G2
+ Nx=1
XQH NH NR VB VEE npn13G2 Nx=1
* reference branch
XRREF VCC NR VEE rppd w=0.5u l=11.705u m=1 b=0
XRC NR NC VEE rppd w=5e-07
+ l=2.065e-06 m=1 b=0
XQR NC VB NE VEE npn13G2 m=3
XRE NE VEE VEE rppd w=5e-07 l=1.285e-06 m=1 b=0
.ends
