MI-DDA largest distance of W from VCM, from the operating point and from a power-up ramp
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ecm vcm 0 vdd 0 0.5
Vyp1 yp1 vcm dc 0
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias} pwl(0 0 {ramp} {ibias})
Cload w 0 10p
.param ibias = 5n
.param ramp = 1m
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; reltol is
* 1e-4 there, since at 1e-5 and below some samples find no operating point after minutes, while
* their W moves by less than 0.03 mV between the settings that converge
optran 1 1 1 0 0 0
set limit_mv = 75
set failing_mv = 999

* from the operating point
op
let reached = length(v(w))
set reached = "$&reached"
strcmp missing "$reached" ""
if $missing = 0
  echo "Error: no operating point, so no figure of this sample"
  quit
end
let op_mv = 1000 * abs(v(w) - v(vcm))
set op_mv = "$&op_mv"

* from the ramp, held until W and both bulks settle, then again at a step five times finer; gear,
* since trap rings on the stiff bulk nodes at long steps
option reltol=1e-6 method=gear
set stop = 2
set settled = 0
set tries = 0
set parts = 80
while $settled = 0 and $tries < 4
  let step = $stop / 400
  let largest = $stop / $parts
  tran $&step $stop 0 $&largest
  linearize
  set hold = $stop
  let reached = length(v(w))
  set reached = "$&reached"
  strcmp missing "$reached" ""
  if $missing = 0
    echo "Error: the ramp did not run, so no figure of this sample"
    quit
  end
  let w_drift = 1000 * (vecmax(v(w)[300,400]) - vecmin(v(w)[300,400]))
  let p_drift = 1000 * (vecmax(v(xdut.bulk_p)[300,400]) - vecmin(v(xdut.bulk_p)[300,400]))
  let n_drift = 1000 * (vecmax(v(xdut.bulk_n)[300,400]) - vecmin(v(xdut.bulk_n)[300,400]))
  let reading = 1000 * abs(v(w)[400] - v(vcm)[400])
  echo "ramp held $stop s, step $stop/$parts: distance $&reading mV, drift of w $&w_drift mV, bulks $&p_drift mV and $&n_drift mV"
  set reading = "$&reading"
  let calm = (w_drift lt $limit_mv / 100) and (p_drift lt 0.1) and (n_drift lt 0.1)
  if $parts = 80
    if calm
      set coarse = "$reading"
      set parts = 400
    else
      let longer = 4 * $stop
      set stop = "$&longer"
      let tries = $tries + 1
      set tries = "$&tries"
    end
  else
    set fine = "$reading"
    if calm
      set settled = 1
    else
      set tries = 4
    end
  end
end

* the two steps must agree within a tenth of the limit
if $settled = 0
  echo "undecided: W or a bulk still drifts after $hold s, so the ramp reads $failing_mv mV"
  let ramp_mv = $failing_mv
else
  let coarse = $coarse
  let fine = $fine
  let ramp_mv = coarse
  if fine > coarse
    let ramp_mv = fine
  end
  if abs(coarse - fine) > $limit_mv / 10
    echo "undecided: the ramp reads $coarse mV and $fine mV at steps five times apart, so $failing_mv mV"
    let ramp_mv = $failing_mv
  end
end

let op_mv = $op_mv
let peak_mv = op_mv
if ramp_mv > op_mv
  let peak_mv = ramp_mv
end
echo "peak_op_mv = $&op_mv"
echo "peak_ramp_mv = $&ramp_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
