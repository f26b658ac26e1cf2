* stand-in for the pair: 2 pF on IA1 and 1 pF on IA2 and IA3, 1 TOhm from each input, no junction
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
Rd DA 0 1G
Rdb DB 0 1G
.ends
