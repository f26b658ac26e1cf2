bulk-driven pair divider, gain of a 10 mV input step after 40 ms against the settled gain
Xdut da ga sa db gb sb ia1 ia2 ia3 ib1 ib2 ib3 ba bb 0 bdpair_p_n3_cb0p5
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vsa sa vdd dc 0
Vsb sb vdd dc 0
Vg ga vcm dc 0
Vgb gb vcm dc 0
Vda da vcm dc 0
Vdb db vcm dc 0
Via1 ia1 0 pwl(0 {vdd/2} 1u {vdd/2 + 0.01})
Eia2 ia2 0 vcm 0 1
Eia3 ia3 0 vcm 0 1
Eib1 ib1 0 vcm 0 1
Eib2 ib2 0 vcm 0 1
Eib3 ib3 0 vcm 0 1

* the same solver settings as the divider bench
* reltol 1e-4, since tighter ones find no operating point of this deck at tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=5000 itl2=5000 method=gear

.control
* no transient fallback for the operating point
optran 1 1 1 0 10u 0
op
if $sim_status ne 0
  echo "Error: settling: no operating point"
  quit 1
end
let base = v(ba)
set base = "$&base"
tran 100u 40m 0 100u
if $sim_status ne 0
  echo "Error: settling: transient failed"
  quit 1
end
let gain_40ms = (v(ba)[length(v(ba)) - 1] - $base) / 0.01
echo "gain_40ms = $&gain_40ms"
.endc
.end
