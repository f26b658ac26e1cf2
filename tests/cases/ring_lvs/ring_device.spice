* a ring that claims a device
.subckt ring_device RING
XC1 RING RING sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
