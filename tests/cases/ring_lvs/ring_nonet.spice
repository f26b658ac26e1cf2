* ring_nonet, written by prims/build.tcl
.subckt ring_nonet RING
.ends
