* operating point as in the op bench; one run for each input, whose sums give the functions
optran 0 0 0 10m 60 0
set wr_singlescale
set wr_vecnames

alter @v1[acmag] = 1
ac dec 50 0.1 100k
wrdata ac_v1.txt v(vo1) v(vo2) v(vo3)
alter @v1[acmag] = 0

alter @v3[acmag] = 1
ac dec 50 0.1 100k
wrdata ac_v3.txt v(vo1) v(vo2) v(vo3)
alter @v3[acmag] = 0

alter @v4[acmag] = 1
ac dec 50 0.1 100k
wrdata ac_v4.txt v(vo1) v(vo2) v(vo3)
alter @v4[acmag] = 0

alter @v5[acmag] = 1
ac dec 50 0.1 100k
wrdata ac_v5.txt v(vo1) v(vo2) v(vo3)
