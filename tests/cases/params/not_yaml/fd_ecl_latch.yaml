* fd_ecl_latch parameter set
.param tail_current=0.25m swing=0.3
.param nx_data=8 nx_hold=8 nx_clock=3
