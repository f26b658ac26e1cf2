MI-DDA operating point, supply current, bulk levels and saturation slack
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
Bthermal ut 0 v = 8.617333e-5 * (temper + 273.15)
.param ibias = 5n
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 vntol=1e-6 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0

foreach leak 1e-15 1e-18
  option gmin=$leak
  foreach start op tran
    strcmp from_op "$start" "op"
    if $from_op = 0
      op
      let reached = length(v(w))
      set reached = "$&reached"
      strcmp missing "$reached" ""
      if $missing = 0
        echo "Error: no solution with gmin $leak, so no figure of this corner"
        quit
      end
      set at = ""
      set settled = 1
    else
      * hold the operating point until the last quarter drifts by less than 0.1 mV
      set stop = 20
      set settled = 0
      set tries = 0
      while $settled = 0 and $tries < 4
        let step = $stop / 400
        tran $&step $stop 0 $&step
        linearize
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
        let drift_mv = 1000 * drift
        echo "drift_mv = $&drift_mv"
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

    * figures of the state reached
    let thermal = v(ut)$at
    let supply_current_na = -1e9 * i(vdd)$at
    let bulk_p_mv = 1000 * (v(xdut.bulk_p)$at - v(vcm)$at)
    let bulk_n_mv = 1000 * (v(xdut.bulk_n)$at - v(vcm)$at)
    let supply = v(vdd)$at
    let slack_m1a = (supply - v(xdut.da)$at) / thermal
    let slack_m1b = (supply - v(xdut.db)$at) / thermal
    let slack_m3 = v(xdut.ka)$at / thermal
    let slack_m4 = v(xdut.kb)$at / thermal
    let slack_m11 = v(xdut.n2)$at / thermal
    let slack_m12 = v(xdut.n1)$at / thermal
    let slack_m15 = (supply - v(xdut.n1)$at) / thermal
    let slack_m13 = v(w)$at / thermal
    let slack_m16 = (supply - v(w)$at) / thermal
    compose slacks values $&slack_m1a $&slack_m1b $&slack_m3 $&slack_m4 $&slack_m11 $&slack_m12 $&slack_m15 $&slack_m13 $&slack_m16
    let slack_ut = vecmin(slacks)
    if $settled = 0
      * still drifting after the last extension
      let supply_current_na = 1e6
      let slack_ut = -1
    end
    echo "gmin $leak from $start"
    echo "supply_current_na = $&supply_current_na"
    echo "bulk_p_mv = $&bulk_p_mv"
    echo "bulk_n_mv = $&bulk_n_mv"
    echo "slack_ut = $&slack_ut"
    echo "slack_m1a_ut = $&slack_m1a"
    echo "slack_m1b_ut = $&slack_m1b"
    echo "slack_m3_ut = $&slack_m3"
    echo "slack_m4_ut = $&slack_m4"
    echo "slack_m11_ut = $&slack_m11"
    echo "slack_m12_ut = $&slack_m12"
    echo "slack_m15_ut = $&slack_m15"
    echo "slack_m13_ut = $&slack_m13"
    echo "slack_m16_ut = $&slack_m16"
  end
end
.endc
.end
