prim::cell_begin mim_gap_25p1
prim::draw_ring [case_grow [case_mim 0 0 10] 25.1] p 0.5 0.5 0 ""
case_end mim_gap_25p1 {T B} {
    "XC0 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
}
