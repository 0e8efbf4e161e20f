** hand-written netlist with a transistor line cut short
.subckt fd_bias_mirror VB SP SN CP CN MP MN VCC VEE
XQDA VCC VCC npn13G2 Nx=1
.ends
