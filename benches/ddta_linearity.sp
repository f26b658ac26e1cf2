MI-DDA follower THD of W, 150 mVpp at 10 Hz on YP1, read at two maximum time steps
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 sin(0 75m 10 0 0 0)
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
* reltol 1e-5, since with 1e-6 the operating point at ss and tt_cold does not converge; at tt, ff
* and tt_hot, where both converge, 1e-6 moves the THD by less than 0.002 percentage points
.options gmin=1e-15 abstol=1e-18 reltol=1e-5 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0
set numdgt = 12
set wr_singlescale
set wr_vecnames
set period = 0.1

* TMAX of a period over 200 and over 1000, each run from the operating point until its
* last two periods differ by less than 37.5 uV, a tenth of the harmonics that the row allows,
* with four runs at most
foreach points 200 1000
  let step = $period / $points
  set periods = 4
  set settled = 0
  set tries = 0
  while $settled = 0 and $tries < 4
    let stop = $periods * $period
    let start = stop - 2 * $period
    tran $&step $&stop $&start $&step
    if $sim_status ne 0
      echo "Error: the transient of $periods periods failed with $points points a period, so no figure of this corner"
      quit 1
    end
    linearize v(w) v(vcm)
    let deviation_mv = 1000 * (v(w) - v(vcm))
    let last = length(deviation_mv) - 1
    let middle = last - $points
    let after = middle + 1
    let drift_uv = 1000 * vecmax(abs(deviation_mv[$&after, $&last] - deviation_mv[1, $&middle]))
    echo "$points points a period, $periods periods: W moves by $&drift_uv uV between the last two"
    set ran = $periods
    if drift_uv < 37.5
      set settled = 1
    else
      let longer = 2 * $periods
      set periods = "$&longer"
    end
    let tries = $tries + 1
    set tries = "$&tries"
  end

  * last two periods, uniform in time, in mV from VCM
  wrdata w_{$points}.txt deviation_mv
  if $settled = 0
    * the post step reads the same move and fails the row
    echo "W still drifts with $points points a period after $ran periods"
  end
end
.endc
.end
