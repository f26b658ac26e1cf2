DDTA4 with ON1 on its own YP1 at ISET sqrt(10) and 10 pF on W, a current step that moves Z by about 10 mV
Xdut vdd 0 vcm z vcm vcm vcm w z op1 on2 iset ibias ddta4
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
* 0.75 nA is 10 mV on 1/gm4 at ISET sqrt(10) at tt (gm4 near 75 nS)
Istep 0 z dc 0 pwl(0 0 {delay} 0 {delay + 1u} 0.75n)
Vop1 op1 vcm dc 0
Von2 on2 vcm dc 0
Iset vdd iset dc {iset * sqrt(10)}
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param iset = 6.0007n
.param ibias = 5n
.param delay = 100u
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run
optran 1 1 1 0 0 0

* 2 ms is about 30 periods of the loop's crossover at the slowest corner (14.7 kHz at tt_cold)
tran 0.5u 2.1m 0 0.5u
if $sim_status ne 0
  echo "Error: the transient failed, so no figure of this corner"
  quit 1
end
linearize
meas tran z_start find v(z) at = 99u
meas tran z_end find v(z) at = 2.1m
meas tran z_low min v(z) from = 100u to = 2.1m
meas tran w_low min v(w) from = 100u to = 2.1m
meas tran w_high max v(w) from = 100u to = 2.1m
meas tran w_end find v(w) at = 2.1m
meas tran z_high max v(z) from = 100u to = 2.1m
let z_step = z_end - z_start
let overshoot = 100 * (z_high - z_end) / z_step
let z_step_mv = 1000 * z_step
echo "z_step_mv = $&z_step_mv"
echo "overshoot_pct = $&overshoot"

* ringing: zero crossings of Z about its final level after the step
let deviation = v(z) - z_end
let count = 0
let index = 0
let last = length(deviation) - 1
let sign_before = 0
while index < last
  if time[index] > 100u
    let here = deviation[index]
    if abs(here) > 1e-4
      let sign_now = here / abs(here)
      if sign_before ne 0 and sign_now ne sign_before
        let count = count + 1
      end
      let sign_before = sign_now
    end
  end
  let index = index + 1
end
echo "ring_count = $&count"
let w_peak_mv = 1000 * max(abs(w_high - w_end), abs(w_low - w_end))
echo "w_peak_mv = $&w_peak_mv"
.endc
.end
