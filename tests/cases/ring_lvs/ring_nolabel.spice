* ring_nolabel, written by prims/build.tcl
.subckt ring_nolabel RING
.ends
