* the ideal stand-in with the bulk reading raised by 0.101 mV from 320 s to 380 s, by 1 mV from 1300 s to 1500 s and by 1 mV from 4700 s to 4790 s
.subckt bdpair_p_n3_cb0p5 DA GA SA DB GB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING
C1 IA1 MA 2p
C2 IA2 MA 1p
C3 IA3 MA 1p
R1 IA1 MA 1T
R2 IA2 MA 1T
R3 IA3 MA 1T
Vdrift BA MA pwl(0 0 320 0 380 0.000101 1300 0.000101 1500 0.001101 4700 0.001101 4790 0.002101 100000 0.002101)
C4 IB1 BB 1p
C5 IB2 BB 1p
C6 IB3 BB 1p
R4 IB1 BB 1T
R5 IB2 BB 1T
R6 IB3 BB 1T
Rd DA 0 1G
Rdb DB 0 1G
.ends
