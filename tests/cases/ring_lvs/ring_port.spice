* ring_ok, written by prims/build.tcl
.subckt ring_port RING SUB
.ends
