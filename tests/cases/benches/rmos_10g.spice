* stand-in for the R_MOS cell: 10 GOhm across, the well unconnected
.subckt rmos_p_0p42x4_s2 A B WELL
R1 A B 10G
Rw WELL 0 1T
.ends
