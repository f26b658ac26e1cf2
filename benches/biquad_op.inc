* operating point by ngspice's transient op, 60 s in 10 ms steps with the supplies on: Newton, gmin
* stepping and source stepping find no operating point of the whole biquad at ss and tt -20 C
optran 0 0 0 10m 60 0

* the operating point is itself the end of a 60 s transient, which reads alike at 300 s at ss and
* tt -20 C, so the two solver settings are the spread; the dc bench also holds each point
foreach leak 1e-15 1e-18
  option gmin=$leak
  op
  let reached = length(v(vo2))
  set reached = "$&reached"
  strcmp missing "$reached" ""
  if $missing = 0
    echo "Error: no solution with gmin $leak, so no figure of this corner"
    quit
  end
  set at = ""
  let thermal = v(ut)
  let supply = v(vdd)
  let supply_current_na = -1e9 * i(vdd)
  let vo2_mv = 1000 * (v(vo2) - v(vcm))
  let slack_ut = 1e3

  * MI-DDA and MO-TA of each DDTA, the outputs below
  foreach k 1 2 3 4
    set dda = xdut.xd{$k}.xdda
    set ta = xdut.xd{$k}.xta
    set ta_q = ( 1 2 )
    if $k = 1
      set dda_w = xdut.w1
    end
    if $k = 2
      set dda_w = vo3
    end
    if $k = 3
      set dda_w = vo2
    end
    if $k = 4
      set dda_w = vo1
    end
    if $k < 3
      set ta_q = ( 1 )
    end
    set ta_mc = ( 1 2 )
    .include $ROOT/benches/dda_slack.inc
    .include $ROOT/benches/ta_slack.inc
    let bulk_p_mv_{$k} = 1000 * (v({$dda}.bulk_p) - v(vcm))
    let bulk_n_mv_{$k} = 1000 * (v({$dda}.bulk_n) - v(vcm))
    let slack_dda_{$k} = slack_dda
    let slack_ta_{$k} = slack_ta
    if slack_dda < slack_ut
      let slack_ut = slack_dda
    end
    if slack_ta < slack_ut
      let slack_ut = slack_ta
    end
  end

  * output pairs: the top of each self-cascode copy
  compose tops values (v(xdut.xd1.xta.xmop1p) - v(x)) (v(xdut.xd2.xta.xmop1p) - v(y)) (v(xdut.xd3.xta.xmon1p) - v(x)) (v(xdut.xd3.xta.xmon2p) - v(y)) (v(xdut.xd3.xta.xmop1p) - v(z)) (v(xdut.xd4.xta.xmon1p) - v(z)) (v(xdut.xd4.xta.xmop1p) - v(io1)) (v(xdut.xd4.xta.xmon2p) - v(io2))
  compose bottoms values (v(x) - v(xdut.xd1.xta.xmop1n)) (v(y) - v(xdut.xd2.xta.xmop1n)) (v(x) - v(xdut.xd3.xta.xmon1n)) (v(y) - v(xdut.xd3.xta.xmon2n)) (v(z) - v(xdut.xd3.xta.xmop1n)) (v(z) - v(xdut.xd4.xta.xmon1n)) (v(io1) - v(xdut.xd4.xta.xmop1n)) (v(io2) - v(xdut.xd4.xta.xmon2n))
  let slack_outputs = vecmin(tops) / thermal
  if vecmin(bottoms) / thermal < slack_outputs
    let slack_outputs = vecmin(bottoms) / thermal
  end

  * ISET and IBIAS copies: the top of each self-cascode output
  compose copies values (v(xdut.xms.n1_0_0) - v(xdut.iset1)) (v(xdut.xms.n2_0_0) - v(xdut.iset2)) (v(xdut.xms.n3_0_0) - v(xdut.iset3)) (v(xdut.xms.n4_0_0) - v(xdut.iset4)) (v(xdut.xmb.n1_0_0) - v(xdut.ibias1)) (v(xdut.xmb.n2_0_0) - v(xdut.ibias2)) (v(xdut.xmb.n3_0_0) - v(xdut.ibias3)) (v(xdut.xmb.n4_0_0) - v(xdut.ibias4))
  let slack_mirrors = vecmin(copies) / thermal
  if slack_outputs < slack_ut
    let slack_ut = slack_outputs
  end
  if slack_mirrors < slack_ut
    let slack_ut = slack_mirrors
  end
  echo "gmin $leak"
  echo "supply_current_na = $&supply_current_na"
  echo "slack_ut = $&slack_ut"
  echo "vo2_mv = $&vo2_mv"
  foreach k 1 2 3 4
    let value = bulk_p_mv_{$k}
    echo "bulk_p_mv_ddta{$k} = $&value"
    let value = bulk_n_mv_{$k}
    echo "bulk_n_mv_ddta{$k} = $&value"
    let value = slack_dda_{$k}
    echo "slack_dda_ut_ddta{$k} = $&value"
    let value = slack_ta_{$k}
    echo "slack_ta_ut_ddta{$k} = $&value"
  end
  echo "slack_outputs_ut = $&slack_outputs"
  echo "slack_mirrors_ut = $&slack_mirrors"
end
