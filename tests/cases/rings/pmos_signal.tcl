prim::cell_begin pmos_signal
case_fet 0 0 p BA
case_end pmos_signal {BA} {
    "XM0 D G S BA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"
}
