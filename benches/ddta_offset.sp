MI-DDA DC level of W against VCM, one value for each mismatch sample
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
* reltol 1e-4 as in the peak bench, since tighter ones find no operating point for tt sample 16
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0
op
let reached = length(v(w))
set reached = "$&reached"
strcmp missing "$reached" ""
if $missing = 0
  echo "Error: no solution at the design gmin, so no figure of this corner"
  quit
end
let offset_mv = 1000 * (v(w) - v(vcm))
echo "offset_mv = $&offset_mv"
.endc
.end
