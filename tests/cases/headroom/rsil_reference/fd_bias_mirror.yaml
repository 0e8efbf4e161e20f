cell: fd_bias_mirror
topology: bias_mirror
supply: 3.3 V
tail_current: 0.25 mA
resistor: rsil
vb_loads: 14
nx:
  reference: 3
