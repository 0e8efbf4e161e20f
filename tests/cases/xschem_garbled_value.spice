** hand-written netlist with a parameter that is not a number
.subckt fd_bias_mirror VB SP SN CP CN MP MN VCC VEE
XQDA VCC VCC N1 VEE npn13G2 Nx=one
.ends
