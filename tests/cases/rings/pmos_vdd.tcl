prim::cell_begin pmos_vdd
case_fet 0 0 p VDD
case_end pmos_vdd {VDD} {
    "XM0 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"
}
