.subckt bdpair_p_n1_l0p35 DA GA SA DB GB SB IA1 IB1 BA BB RING
XMA0 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMA1 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64
XRIA1_0 RIA1n1 IA1 IA1 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA1_1 RIA1n1 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_2 RIA1n3 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_3 RIA1n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XMB0 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMB1 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.168 as=0.168 pd=1.64 ps=1.64
XRIB1_0 RIB1n1 IB1 IB1 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB1_1 RIB1n1 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_2 RIB1n3 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_3 RIB1n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XCBD0 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD1 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD2 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD3 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD4 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBC5 IA1 BA sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBC6 IB1 BB sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD7 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD8 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD9 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD10 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
XCBD11 RING RING sky130_fd_pr__cap_mim_m3_1 w=6.88 l=6.88
