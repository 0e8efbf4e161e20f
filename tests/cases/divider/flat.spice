* an array as extraction writes it: the nets inside its dividers are flat
.subckt fd_test_array SP SN Q QN VB VCC VEE
X0 x3_mq x3_mqn x3_q VEE npn13G2 Nx=1
X1 x3_q x3_qn x4_mq VEE npn13G2 Nx=1
X2 x4_mq x4_mqn Q VEE npn13G2 Nx=1
X3 QN SP SN VEE npn13G2 Nx=1
Cw0 x4_mqn VEE 1f
.ends
