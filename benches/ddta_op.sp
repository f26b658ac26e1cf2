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
* reltol 1e-5, since at 1e-6 no operating point converges at ss and tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-5 vntol=1e-8 itl1=50000 itl2=50000 klu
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
      set settled = 1
      set hold_coarse = $curplot
      set hold_fine = $curplot
    else
      set hold_stop = 20
      set hold_tries = 4
      set hold_nodes = ( w xdut.bulk_p xdut.bulk_n )
      .include $ROOT/benches/hold.inc
    end

    * figures of the state reached, at each step
    foreach reading $hold_coarse $hold_fine
      setplot $reading
      let index = length(v(w)) - 1
      set at = ""
      if index > 0
        set at = "[$&index]"
      end
      let thermal = v(ut)$at
      let supply_current_na = -1e9 * i(vdd)$at
      let bulk_p_mv = 1000 * (v(xdut.bulk_p)$at - v(vcm)$at)
      let bulk_n_mv = 1000 * (v(xdut.bulk_n)$at - v(vcm)$at)
      let supply = v(vdd)$at
      set dda = xdut
      set dda_w = w
      .include $ROOT/benches/dda_slack.inc
      let vs_mv = 1000 * rail
      let vs_ut = (supply - rail) / thermal
      let slack_ut = slack_dda
    end
    echo "gmin $leak from $start"

    * a tenth of each row's limit, and 1e6 nA or -1 UT where a step is unsettled or undecided
    set figure = supply_current_na
    set coarse = "{$hold_coarse}.supply_current_na"
    set fine = supply_current_na
    set allowed = 12
    set failing = 1e6
    .include $ROOT/benches/decide.inc
    set figure = slack_ut
    set coarse = "{$hold_coarse}.slack_ut"
    set fine = slack_ut
    set allowed = 0.4
    set failing = -1
    .include $ROOT/benches/decide.inc

    echo "bulk_p_mv = $&bulk_p_mv"
    echo "bulk_n_mv = $&bulk_n_mv"
    echo "vs_mv = $&vs_mv"
    echo "vs_ut = $&vs_ut"
    echo "slack_m1a_ut = $&slack_m1a"
    echo "slack_m1b_ut = $&slack_m1b"
    echo "slack_mf_ut = $&slack_mf"
    echo "slack_mrf_ut = $&slack_mrf"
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
