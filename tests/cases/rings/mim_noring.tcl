prim::cell_begin mim_noring
case_mim 0 0 10
case_mim 11.5 0 10
case_end mim_noring {T B} {
    "XC0 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    "XC1 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
}
