prim::cell_begin nmos_dnw_noring
foreach side {A B} x {0 20} {
    case_fet $x 0 n B$side
    prim::draw_ring [list [expr {$x - 3.0}] -3.0 [expr {$x + 6.0}] 4.0] n 0.5 0.5 1 ""
}
case_end nmos_dnw_noring {BA BB} {
    "XMA DA GA SA BA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"
    "XMB DB GB SB BB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"
}
