* LP at VO2 at both ends of the 10:1 setting-current sweep, each from its own operating point
* at reltol 1e-4 the transient op at ISET sqrt(10) and 85 C creeps in steps of about 2 ms (19 min);
* at 1e-3 it takes 1 min and f0 moves by 0.2 % at most (tt, ss, tt -20 C, tt 85 C)
option reltol=1e-3
optran 0 0 0 10m 60 0
set wr_singlescale
set wr_vecnames
alter @v1[acmag] = 1
let iset_low = @iset[dc] / sqrt(10)
let iset_high = @iset[dc] * sqrt(10)

alter @iset[dc] = $&iset_low
ac dec 50 0.1 100k
wrdata tune_low.txt v(vo2)

alter @iset[dc] = $&iset_high
ac dec 50 0.1 100k
wrdata tune_high.txt v(vo2)
