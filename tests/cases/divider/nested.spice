* the same array as its schematic: each divider is an instance
.subckt fd_test_array SP SN Q QN VB VCC VEE
X3 SP SN X3_Q X3_QN VB VCC VEE fd_test_div2
X4 X3_Q X3_QN Q QN VB VCC VEE
+ fd_test_div2
.ends

.subckt fd_test_div2 CK CKN Q QN VB VCC VEE
X0 MQ MQN CK VEE npn13G2 Nx=1
X1 Q QN MQ VEE npn13G2 Nx=1
R0 MQN VCC 1k
.ends
