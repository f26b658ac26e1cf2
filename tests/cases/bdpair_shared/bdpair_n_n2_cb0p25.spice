.subckt bdpair_n_n2_cb0p25 DA GA SA DB GB SB IA1 IA2 IB1 IB2 BA BB RING NW
XMA0 DA GA SA BA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMA1 DA GA SA BA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XRIA1_0 RIA1n1 IA1 IA1 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA1_1 RIA1n1 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_2 RIA1n3 RIA1n2 RIA1n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA1_3 RIA1n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_0 RIA2n1 IA2 IA2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIA2_1 RIA2n1 RIA2n2 RIA2n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA2_2 RIA2n3 RIA2n2 RIA2n2 BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIA2_3 RIA2n3 BA BA BA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XMB0 DB GB SB BB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XMB1 DB GB SB BB sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.4 as=0.8 pd=2.4 ps=4.8
XRIB1_0 RIB1n1 IB1 IB1 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB1_1 RIB1n1 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_2 RIB1n3 RIB1n2 RIB1n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB1_3 RIB1n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_0 RIB2n1 IB2 IB2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
XRIB2_1 RIB2n1 RIB2n2 RIB2n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB2_2 RIB2n3 RIB2n2 RIB2n2 BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.0756 pd=0.77 ps=0.78
XRIB2_3 RIB2n3 BB BB BB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.0735 as=0.1512 pd=0.77 ps=1.56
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
