cell: fd_ecl_latch
topology: ecl_latch
supply: 3.3 V
tail_current: 2 mA
follower_current: 0.25 mA
swing: 0.25 V
resistor: rppd
nx:
  data: 4
  hold: 4
  clock: 4
  tail: 4
  follower: 4
  sink: 4
filter_drop: 50 mV
