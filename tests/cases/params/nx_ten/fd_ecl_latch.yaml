cell: fd_ecl_latch
topology: ecl_latch
supply: 3.3 V
tail_current: 0.25 mA
follower_current: 0.25 mA
swing: 0.3 V
resistor: rppd
nx:
  data: 10
  hold: 8
  clock: 3
  tail: 3
  follower: 8
  sink: 3
filter_drop: 50 mV
