cell: fd_ecl_latch
topology: ecl_latch
supply: 3.3 V
tail_current: 0.25 mA
follower_current: 0.15 mA
swing: 0.2 V
resistor: rsil
nx:
  data: 2
  hold: 2
  clock: 3
  tail: 3
  follower: 10
  sink: 2
filter_drop: 50 mV
