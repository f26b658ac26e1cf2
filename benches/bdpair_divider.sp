bulk-driven pair divider, bulk level and divider gain of side A
Xdut da ga sa db gb sb ia1 ia2 ia3 ib1 ib2 ib3 ba bb 0 bdpair_p_n3_cb0p5
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vsa sa vdd dc 0
Vsb sb vdd dc 0
Vg ga vcm dc 0
Vgb gb vcm dc 0
Vda da vcm dc 0
Vdb db vcm dc 0
Via1 ia1 0 dc {vdd/2} ac 1
Eia2 ia2 0 vcm 0 1
Eia3 ia3 0 vcm 0 1
Eib1 ib1 0 vcm 0 1
Eib2 ib2 0 vcm 0 1
Eib3 ib3 0 vcm 0 1

* currents are resolved to 1e-18 A, below the restoring current of a bulk node on teraohms, and
* gear integration is used because trapezoidal steps ring on them at -20 C
* reltol 1e-4, since tighter ones find no operating point of this deck at tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=5000 itl2=5000 method=gear

.control
* the transient fallback of ngspice leaves a state that is no operating
* point, so it is switched off and a failed analysis ends the run in error
optran 1 1 1 0 10u 0

* in-band gain
op
if $sim_status ne 0
  echo "Error: divider: no operating point"
  quit 1
end
let x = v(vcm)
set vcm = "$&x"
let x = v(vcm) + 0.01
set stepped = "$&x"
ac lin 1 100 100
if $sim_status ne 0
  echo "Error: divider: ac analysis failed"
  quit 1
end
let beta_ac = mag(v(ba))
echo "beta_ac = $&beta_ac"

* DC figures at two gmin settings, each at the operating point and at the end
* of a transient from it whose last quarter drifts by less than 0.1 mV
foreach leak 1e-15 1e-18
  option gmin=$leak
  foreach side 0 1
    if $side eq 0
      set input = $vcm
    else
      set input = $stepped
    end
    alter via1 dc = $input
    op
    if $sim_status ne 0
      echo "Error: divider: no operating point at gmin $leak, input $input V"
      quit 1
    end
    let x = v(ba) - v(vcm)
    set op$side = "$&x"

    set hold_stop = 400
    set hold_tries = 3
    set hold_nodes = ba
    .include $ROOT/benches/hold.inc
    if $settled eq 0
      echo "divider: v(ba) still drifts by $&drift_mv mV over the last quarter of $hold_length s at gmin $leak, input $input V"
    end
    foreach reading $hold_coarse $hold_fine
      setplot $reading
      let level = v(ba)[400] - v(vcm)[400]
    end
    set coarse$side = $hold_coarse
    set fine$side = $hold_fine
    set settled$side = $settled
  end

  let x = $op0 * 1000
  echo "bulk_mv = $&x"
  let x = ($op1 - $op0) / 0.01
  echo "beta_dc = $&x"

  * a tenth of the 200 mV row and of the 0.30 to 0.34 window, and values that fail every row
  * where a step is unsettled or undecided
  set settled = 0
  if $settled0 eq 1 and $settled1 eq 1
    set settled = 1
  end
  set failing = ( 1e6 -1e6 )
  set figure = bulk_mv
  set coarse = "1000 * {$coarse0}.level"
  set fine = "1000 * {$fine0}.level"
  set allowed = 20
  .include $ROOT/benches/decide.inc
  set figure = beta_dc
  set coarse = "({$coarse1}.level - {$coarse0}.level) / 0.01"
  set fine = "({$fine1}.level - {$fine0}.level) / 0.01"
  set allowed = 0.004
  .include $ROOT/benches/decide.inc
end
.endc
.end
