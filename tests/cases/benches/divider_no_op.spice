* the ideal stand-in with a node that has no DC path, so no operating point exists
.subckt bdpair_p_n3_cb0p5 DA GA SA DB GB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING
C1 IA1 BA 2p
C2 IA2 BA 1p
C3 IA3 BA 1p
R1 IA1 BA 1T
R2 IA2 BA 1T
R3 IA3 BA 1T
C4 IB1 BB 1p
C5 IB2 BB 1p
C6 IB3 BB 1p
R4 IB1 BB 1T
R5 IB2 BB 1T
R6 IB3 BB 1T
Ifloat 0 NF 1p
Cfloat NF 0 1p
Rd DA 0 1G
Rdb DB 0 1G
.ends
