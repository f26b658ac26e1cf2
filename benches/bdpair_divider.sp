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
.options gmin=1e-15
.control
op
let bulk_mv = (v(ba) - v(vcm)) * 1000
let base = v(ba)
set base = "$&base"
let stepped = v(vcm) + 0.01
set stepped = "$&stepped"
echo "bulk_mv = $&bulk_mv"
ac lin 1 100 100
let beta_ac = mag(v(ba))
echo "beta_ac = $&beta_ac"
alter via1 dc = $stepped
op
let beta_dc = (v(ba) - $base) / 0.01
echo "beta_dc = $&beta_dc"
.endc
.end
