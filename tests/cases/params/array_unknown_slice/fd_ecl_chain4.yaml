cell: fd_ecl_chain4
topology: ecl_chain4
supply: 3.3 V
slices: [fd_bias_mirror, fd_ef_shift, fd_ecl_div3, fd_ecl_div2]
