* ring_island, written by prims/build.tcl
.subckt ring_island RING
.ends
