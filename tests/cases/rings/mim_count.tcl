prim::cell_begin mim_count
prim::draw_ring [case_grow [case_mim 0 0 10] 2.0] p 0.5 0.5 0 ""
case_end mim_count {T B} {
    "XC0 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    "XC1 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
}
