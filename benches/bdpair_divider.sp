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

* currents are resolved to 1 fA because the bulk nodes hang on teraohms, and
* gear integration is used because trapezoidal steps ring on them at -20 C
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 itl1=5000 itl2=5000 method=gear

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
* of a transient from it whose last quarter drifts by less than 0.1 mV; a
* transient still drifting after 6400 s prints values that fail every row
foreach conductance 1e-15 1e-18
  option gmin=$conductance
  foreach side 0 1
    if $side eq 0
      set input = $vcm
    else
      set input = $stepped
    end
    alter via1 dc = $input
    op
    if $sim_status ne 0
      echo "Error: divider: no operating point at gmin $conductance, input $input V"
      quit 1
    end
    let x = v(ba) - v(vcm)
    set op$side = "$&x"
    set settled = 0
    foreach span 400 1600 6400
      if $settled eq 0
        let x = $span / 100
        set tstep = "$&x"
        tran $tstep $span 0 $tstep
        if $sim_status ne 0
          echo "Error: divider: transient failed at gmin $conductance, input $input V"
          quit 1
        end

        * points before the last quarter masked out of the extremes
        let late = time ge ($span * 0.75)
        let x = vecmax(v(ba) * late - (1 - late)) - vecmin(v(ba) * late + (1 - late))
        set drift = "$&x"
        let x = v(ba)[length(v(ba)) - 1] - v(vcm)[length(v(ba)) - 1]
        set tran$side = "$&x"
        if $drift lt 1e-4
          set settled = 1
        end
      end
    end
    set settled$side = $settled
    if $settled eq 0
      echo "divider: v(ba) still drifts by $drift V over the last quarter of 6400 s at gmin $conductance, input $input V"
    end
  end

  let x = $op0 * 1000
  echo "bulk_mv = $&x"
  let x = ($op1 - $op0) / 0.01
  echo "beta_dc = $&x"
  if $settled0 eq 1 and $settled1 eq 1
    let x = $tran0 * 1000
    echo "bulk_mv = $&x"
    let x = ($tran1 - $tran0) / 0.01
    echo "beta_dc = $&x"
  else
    echo "bulk_mv = 1e6"
    echo "bulk_mv = -1e6"
    echo "beta_dc = 1e6"
    echo "beta_dc = -1e6"
  end
end
.endc
.end
