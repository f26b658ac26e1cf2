prim::cell_begin mim_apart_3p0
set left [case_mim 0 0 10]
set right [case_mim [expr {10 + 3.0}] 0 10]
prim::draw_ring [case_grow [list 0 0 [expr {20 + 3.0}] 10] 2.0] p 0.5 0.5 0 ""
case_end mim_apart_3p0 {T B} {
    "XC0 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    "XC1 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
}
