cell: fd_ecl_div2_x2
topology: ecl_div2
supply: 3.3 V
tail_current: 0.4 mA
follower_current: 0.24 mA
swing: 0.2 V
resistor: rppd
nx:
  data: 6
  hold: 6
  clock: 5
  tail: 5
  follower: 10
  sink: 3
filter_drop: 50 mV
