* operating point as in the op bench; one run for each input, whose sums give the functions
optran 0 0 0 10m 60 0
set wr_singlescale
set wr_vecnames

foreach k 1 3 4 5
  alter @v{$k}[acmag] = 1
  ac dec 50 0.1 100k
  wrdata ac_v{$k}.txt v(vo1) v(vo2) v(vo3)
  alter @v{$k}[acmag] = 0
end
