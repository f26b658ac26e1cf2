* pair without its RING port
.subckt bdpair_p_n3_d12x3_sh DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB
.ends
