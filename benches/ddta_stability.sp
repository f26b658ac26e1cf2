MI-DDA loop gain with 10 pF on W, broken between W and the divider input IA3, and a 10 mV step on YP1
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 pwl(0 0 1u 0.01)
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0 ac 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Ifast vdd ibias dc {ibias_fast - ibias}
Cload w 0 10p
* IA1, IA2 and IA3 are equal branches into bulk_n. A voltage on YN1 then reaches bulk_n as the same voltage in series
* with IA3 would, and F1 and F2 draw from W the current that such a source would pass, (i_IA1 - i_IA2) = Y v.
F1 w 0 Vyn1 -1
F2 w 0 Vyn2 1
Iinject 0 w dc 0 ac 0
.param ibias = 5n
.param ibias_fast = 30n
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 vntol=1e-6 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0
let extra = @ifast[dc]

foreach bias slow fast
  strcmp is_slow "$bias" "slow"
  if $is_slow = 0
    alter ifast dc = 0
    set suffix = ""
  else
    alter ifast dc = $&extra
    set suffix = "_fast"
  end
  op
  let reached = length(v(w))
  set reached = "$&reached"
  strcmp missing "$reached" ""
  if $missing = 0
    echo "Error: no solution at the design gmin, so no figure of this corner"
    quit
  end

  * voltage injection: T_v = -v(W) / v(IA3) with v(IA3) = v(W) + 1
  alter vyn1 ac = 1
  alter iinject ac = 0
  ac dec 50 1 1e6
  set injected = $curplot
  let t_voltage = -v(w) / (v(w) + 1)

  * current injection: T_i = i(amplifier side) / i(IA3), i(IA3) = Y (v(W) - v(bulk_n)) with Y from IA2
  alter vyn1 ac = 0
  alter iinject ac = 1
  ac dec 50 1 1e6
  let branch = i(vyn2) / v(xdut.bulk_n)
  let into_divider = branch * (v(w) - v(xdut.bulk_n))
  let t_current = (1 - into_divider) / into_divider
  let t_voltage = {$injected}.t_voltage
  let loop = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_mag = 1 fall = 1
  meas ac phase_at_ugf find loop_deg at = ugf
  let margin = 180 + phase_at_ugf
  set margin = "$&margin"
  set crossover = "$&ugf"
  alter iinject ac = 0

  * 10 mV step on YP1 at 1 us
  let stop = 20 / $crossover
  let step = 1 / (200 * $crossover)
  tran $&step $&stop 0 $&step
  let start = v(w)[0]
  let index = length(v(w)) - 1
  let final = v(w)[$&index]
  let overshoot = 100 * (vecmax(v(w)) - final) / (final - start)
  echo "bias $bias"
  echo "pm{$suffix}_deg = $margin"
  echo "ugf{$suffix}_hz = $crossover"
  echo "overshoot{$suffix}_pct = $&overshoot"
end
.endc
.end
