cell: FD-Latch
topology: ecl_latch
supply: 3.3 V
tail_current: 0.25 mA
follower_current: 0.25 mA
swing: 0.25 V
resistor: rppd
nx:
  data: 6
  hold: 6
  clock: 3
  tail: 3
  follower: 6
  sink: 3
filter_drop: 50 mV
