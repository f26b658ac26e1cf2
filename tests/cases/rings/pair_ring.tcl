prim::cell_begin pair_ring
set body {}
foreach side {A B} x {0 6} {
    case_fet $x 0 p B$side
    lappend body "XM$side D G S B$side sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"
}
prim::draw_ring [list -3 -2 [expr {2 * 6.0}] 3] p 0.5 0.5 0 ""
case_end pair_ring {} $body
