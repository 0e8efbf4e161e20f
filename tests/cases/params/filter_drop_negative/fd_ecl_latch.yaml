cell: fd_ecl_latch
topology: ecl_latch
supply: 3.3 V
filter_drop: -50 mV
tail_current: 0.25 mA
follower_current: 0.15 mA
swing: 0.25 V
resistor: rppd
nx:
  data: 6
  hold: 6
  clock: 3
  tail: 3
  follower: 6
  sink: 2
