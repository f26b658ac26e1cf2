* garbled
.subckt ring_garbled RING
.subckt other A
.ends
