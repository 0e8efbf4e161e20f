cell: fd_ef_shift
topology: ef_shift
supply: 3.3 V
follower_current: 0.15 mA
resistor: rppd
nx:
  follower: 6
  sink: 2
