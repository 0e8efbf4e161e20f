cell: fd_ecl_chain4
topology: ecl_chain4
supply: 3.3 V
slices: [fd_bias_mirror, fd_ecl_chain4]
