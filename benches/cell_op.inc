* the deck holds one DDTA as xdut with its MO-TA as xdut.xta, and sets ta_mc (sides with a PMOS
* gate), ta_q (sides with an NMOS gate) and ta_out (output pins, each held at VCM)

* no transient fallback, so an operating point that does not converge voids the run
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
      set hold_nodes = ( w xdut.xdda.bulk_p xdut.xdda.bulk_n xdut.xta.ts )
      .include $ROOT/benches/hold.inc
    end

    foreach reading $hold_coarse $hold_fine
      setplot $reading
      let index = length(v(w)) - 1
      set at = ""
      if index > 0
        set at = "[$&index]"
      end
      let thermal = v(ut)$at
      let supply = v(vdd)$at
      let supply_current_na = -1e9 * i(vdd)$at

      * MI-DDA
      set dda = xdut.xdda
      set dda_w = w
      .include $ROOT/benches/dda_slack.inc

      * MO-TA: tails, pair, feed of ts, the two sinks, and the top of every self-cascode copy
      set ta = xdut.xta
      .include $ROOT/benches/ta_slack.inc
      foreach pin $ta_out
        let value = (v(xdut.xta.xm{$pin}p)$at - v($pin)$at) / thermal
        let slack_{$pin}p = value
        if value < slack_ta
          let slack_ta = value
        end
        let value = (v($pin)$at - v(xdut.xta.xm{$pin}n)$at) / thermal
        let slack_{$pin}n = value
        if value < slack_ta
          let slack_ta = value
        end
      end
      let slack_ut = slack_dda
      if slack_ta < slack_ut
        let slack_ut = slack_ta
      end
    end
    echo "gmin $leak from $start"

    * a tenth of each row's limit, and 1e6 nA or -1 UT where a step is unsettled or undecided
    set figure = supply_current_na
    set coarse = "{$hold_coarse}.supply_current_na"
    set fine = supply_current_na
    set allowed = 20
    set failing = 1e6
    .include $ROOT/benches/decide.inc
    set figure = slack_ut
    set coarse = "{$hold_coarse}.slack_ut"
    set fine = slack_ut
    set allowed = 0.4
    set failing = -1
    .include $ROOT/benches/decide.inc

    echo "slack_dda_ut = $&slack_dda"
    echo "slack_ta_ut = $&slack_ta"
    echo "slack_mt1_ut = $&slack_mt1"
    echo "slack_mt2_ut = $&slack_mt2"
    echo "slack_mf_ta_ut = $&slack_mf_ta"
    echo "slack_m1_ut = $&slack_m1"
    echo "slack_m2_ut = $&slack_m2"
    echo "slack_mn1_ut = $&slack_mn1"
    echo "slack_mn2_ut = $&slack_mn2"
    foreach side $ta_mc
      let value = slack_mc$side
      echo "slack_mc{$side}_ut = $&value"
    end
    foreach side $ta_q
      let value = slack_mq$side
      echo "slack_mq{$side}_ut = $&value"
    end
    foreach pin $ta_out
      let value = slack_{$pin}p
      echo "slack_{$pin}p_ut = $&value"
      let value = slack_{$pin}n
      echo "slack_{$pin}n_ut = $&value"
    end
  end
end
