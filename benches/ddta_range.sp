MI-DDA linear range of W against YP1 over +/-150 mV, from operating points and from held transients
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 pwl(0 0 1m 0)
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
* reltol 1e-5, since at 1e-6 no operating point converges at ss and tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-5 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0

set decide_quiet
foreach leak 1e-15 1e-18
  option gmin=$leak
  foreach start tran op
    strcmp from_op "$start" "op"
    echo "x_mv deviation_mv settled" > stair_{$start}_{$leak}.txt
    if $from_op ne 0
      echo "x_mv deviation_mv settled" > coarse_{$start}_{$leak}.txt
    end
    foreach level -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 -0.01 0 0.01 0.025 0.05 0.075 0.1 0.125 0.15
      if $from_op = 0
        alter vyp1 dc = $level
        op
        let reached = length(v(w))
        set reached = "$&reached"
        strcmp missing "$reached" ""
        if $missing = 0
          echo "Error: no solution with gmin $leak, so no figure of this corner"
          quit
        end
        set settled = 1
        set hold_coarse = $curplot
        set hold_fine = $curplot
      else
        * stepped in from the operating point at VCM
        alter vyp1 dc = 0
        alter @vyp1[pwl] = [ 0 0 1m $level ]
        set hold_stop = 20
        set hold_tries = 4
        set hold_nodes = ( w xdut.bulk_p xdut.bulk_n )
        .include $ROOT/benches/hold.inc
      end

      * millivolts, so that the six digits of an echo resolve 0.1 uV
      foreach reading $hold_coarse $hold_fine
        setplot $reading
        let index = length(v(w)) - 1
        set at = ""
        if index > 0
          set at = "[$&index]"
        end
        let deviation_mv = 1000 * (v(w)$at - v(vcm)$at)
      end
      let level_mv = 1000 * $level

      * a point counts as settled only where both steps agree within a tenth of its 1 % band,
      * the band of the 10 mV point standing for the one at VCM
      set figure = "deviation_mv at $&level_mv"
      set coarse = "{$hold_coarse}.deviation_mv"
      set fine = deviation_mv
      let allowed = 0.001 * abs(level_mv)
      if allowed < 0.01
        let allowed = 0.01
      end
      set allowed = "$&allowed"
      .include $ROOT/benches/decide.inc
      echo "$&level_mv $&deviation_mv $decided" >> stair_{$start}_{$leak}.txt
      if $from_op ne 0
        let coarse_mv = {$hold_coarse}.deviation_mv
        echo "$&level_mv $&coarse_mv $settled" >> coarse_{$start}_{$leak}.txt
      end
    end
  end
end
.endc
.end
