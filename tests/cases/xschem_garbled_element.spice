** hand-written netlist with a bare resistor that no kit symbol writes
.subckt fd_bias_mirror VB SP SN CP CN MP MN VCC VEE
R1 VCC NR 1k
.ends
