.subckt bdpair_p_n2_cb0p25 DA GA SA DB GB SB IA1 IA2 IB1 IB2 BA BB RING
XMA0 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMA1 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMA2 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMA3 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XRIA1_0 RIA1n1 IA1 IA1 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA1_1 RIA1n1 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_0 RIA2n1 IA2 IA2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_1 RIA2n1 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XMB0 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMB1 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMB2 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMB3 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XRIB1_0 RIB1n1 IB1 IB1 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB1_1 RIB1n1 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_0 RIB2n1 IB2 IB2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_1 RIB2n1 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XCBD0 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD1 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD2 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD3 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD4 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBC5 IA1 BA sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBC6 IB2 BB sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD7 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD8 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBC9 IA2 BA sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBC10 IB1 BB sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD11 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD12 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD13 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD14 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
XCBD15 RING RING sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99
