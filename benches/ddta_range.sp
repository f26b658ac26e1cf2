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
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 vntol=1e-6 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0

foreach leak 1e-15 1e-18
  option gmin=$leak
  foreach start tran op
    strcmp from_op "$start" "op"
    echo "x_mv deviation_mv settled" > stair_{$start}_{$leak}.txt
    foreach level -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 -0.01 0 0.01 0.025 0.05 0.075 0.1 0.125 0.15
      if $from_op = 0
        alter vyp1 dc = $level
        op
        set at = ""
        set settled = 1
      else
        * stepped in from the operating point at VCM and held until the last quarter drifts by less than 0.1 mV
        alter vyp1 dc = 0
        alter @vyp1[pwl] = [ 0 0 1m $level ]
        set stop = 20
        set settled = 0
        set tries = 0
        while $settled = 0 and $tries < 4
          let step = $stop / 400
          tran $&step $stop 0 $&step
          linearize v(w) v(vcm) v(xdut.bulk_p) v(xdut.bulk_n)
          let reached = length(v(w))
          set reached = "$&reached"
          strcmp missing "$reached" ""
          if $missing = 0
            echo "Error: no solution with gmin $leak, so no figure of this corner"
            quit
          end
          let w_drift = vecmax(v(w)[300,400]) - vecmin(v(w)[300,400])
          let p_drift = vecmax(v(xdut.bulk_p)[300,400]) - vecmin(v(xdut.bulk_p)[300,400])
          let n_drift = vecmax(v(xdut.bulk_n)[300,400]) - vecmin(v(xdut.bulk_n)[300,400])
          compose drifts values $&w_drift $&p_drift $&n_drift
          let drift = vecmax(drifts)
          if drift < 1e-4
            set settled = 1
          else
            let longer = 4 * $stop
            set stop = "$&longer"
          end
          let tries = $tries + 1
          set tries = "$&tries"
        end
        let index = length(v(w)) - 1
        set at = "[$&index]"
      end
      let reached = length(v(w))
      set reached = "$&reached"
      strcmp missing "$reached" ""
      if $missing = 0
        echo "Error: no solution with gmin $leak, so no figure of this corner"
        quit
      end
      * millivolts, so that the six digits of an echo resolve 0.1 uV
      let level_mv = 1000 * $level
      let deviation_mv = 1000 * (v(w)$at - v(vcm)$at)
      echo "$&level_mv $&deviation_mv $settled" >> stair_{$start}_{$leak}.txt
    end
  end
end
.endc
.end
