* operating point as in the op bench; I3 is copied into X and Y with the opposite sign
optran 0 0 0 10m 60 0
set wr_singlescale
set wr_vecnames

alter @ii1[acmag] = 1
ac dec 50 0.1 100k
wrdata cm_i1.txt i(vio1) i(vio2)
alter @ii1[acmag] = 0

alter @ii2[acmag] = 1
ac dec 50 0.1 100k
wrdata cm_i2.txt i(vio1) i(vio2)
alter @ii2[acmag] = 0

alter @ii3[acmag] = 1
alter @ic3x[acmag] = 1
alter @ic3y[acmag] = 1
ac dec 50 0.1 100k
wrdata cm_i3.txt i(vio1) i(vio2)
