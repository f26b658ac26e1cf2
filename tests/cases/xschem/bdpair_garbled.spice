* pair cut off before its .subckt line
XMA0 DA GA SA BA sky130_fd_pr__pfet_01v8_lvt w=4 l=3
.ends
