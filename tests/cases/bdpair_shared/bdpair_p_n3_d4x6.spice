.subckt bdpair_p_n3_d4x6 DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING
XMA0 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMA1 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMA2 KA KA SA BA sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMA3 KA KA SA BA sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XRIA1_0 RIA1n1 IA1 IA1 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA1_1 RIA1n1 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_2 RIA1n3 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_3 RIA1n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_0 RIA2n1 IA2 IA2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_1 RIA2n1 RIA2n2 RIA2n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA2_2 RIA2n3 RIA2n2 RIA2n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA2_3 RIA2n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA3_0 RIA3n1 IA3 IA3 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA3_1 RIA3n1 RIA3n2 RIA3n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA3_2 RIA3n3 RIA3n2 RIA3n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA3_3 RIA3n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XMB0 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMB1 DB GB SB BB sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMB2 KB KB SB BB sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XMB3 KB KB SB BB sky130_fd_pr__pfet_01v8_lvt w=4 l=6 ad=0.8 as=1.6 pd=4.4 ps=8.8
XRIB1_0 RIB1n1 IB1 IB1 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB1_1 RIB1n1 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_2 RIB1n3 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_3 RIB1n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_0 RIB2n1 IB2 IB2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_1 RIB2n1 RIB2n2 RIB2n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB2_2 RIB2n3 RIB2n2 RIB2n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB2_3 RIB2n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB3_0 RIB3n1 IB3 IB3 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB3_1 RIB3n1 RIB3n2 RIB3n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB3_2 RIB3n3 RIB3n2 RIB3n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB3_3 RIB3n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XCBD0 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD1 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD2 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD3 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD4 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC5 IA1 BA sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC6 IB3 BB sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD7 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD8 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC9 IA2 BA sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC10 IB2 BB sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD11 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD12 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC13 IA3 BA sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBC14 IB1 BB sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD15 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD16 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD17 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD18 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
XCBD19 RING RING sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62
