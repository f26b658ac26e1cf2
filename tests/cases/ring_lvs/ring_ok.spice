* ring_ok, written by prims/build.tcl
.subckt ring_ok RING
.ends
