* the deck holds one DDTA as xdut with YP1 driven by vyp1 and each output in ta_out held at VCM
* by a source named v<pin>, and sets the design ISET as the parameter iset

* Newton first, then gmin and source stepping, with no transient fallback
optran 0 1 1 0 0 0

* output conductance at the design ISET, the others held
op
let reached = length(v(w))
set reached = "$&reached"
strcmp missing "$reached" ""
if $missing = 0
  echo "Error: no operating point at the design ISET, so no figure of this corner"
  quit
end
alter vyp1 ac = 0
set worst = -1e9
foreach pin $ta_out
  alter v$pin ac = 1
  ac lin 1 1 1
  let conductance = -1e9 * real(i(v$pin))
  echo "gout_{$pin}_ns = $&conductance"
  if conductance > $worst
    set worst = "$&conductance"
  end
  alter v$pin ac = 0
end
echo "gout_ns = $worst"

* gm from steps of 2 mV on YP1 at ISET, ISET/sqrt(10) and ISET sqrt(10) in one transient, since
* an operating point solved afresh away from the design point fails at tt_cold: the sources step
* YP1 at 1 ms, 4 ms and 8 ms, and ISET moves to ISET/sqrt(10) from 2 ms to 3 ms and to ISET sqrt(10)
* from 5 ms to 7 ms
tran 1u 9m 0 10u
if $sim_status ne 0
  echo "Error: the transient failed, so no figure of this corner"
  quit 1
end
set before = ( 0.99m 3.99m 7.99m )
set after = ( 1.99m 4.99m 8.99m )
set span = 1e9
foreach pin $ta_out
  set index = 0
  foreach setting design low high
    let index = $index + 1
    set index = "$&index"
    set start = $before[$index]
    set stop = $after[$index]
    meas tran w_start find v(w) at = $start
    meas tran w_stop find v(w) at = $stop
    meas tran i_start find i(v$pin) at = $start
    meas tran i_stop find i(v$pin) at = $stop
    let gm = 1e9 * (i_stop - i_start) / (w_stop - w_start)
    echo "gm_{$pin}_{$setting}_ns = $&gm"
    set gm_{$setting} = "$&gm"
  end
  let ratio = $gm_high / $gm_low
  echo "span_{$pin} = $&ratio"
  if ratio < $span
    set span = "$&ratio"
  end
  set last_gm = "$gm_design"
end
echo "gm_span = $span"
let gm_ns = abs($last_gm)
echo "gm_ns = $&gm_ns"
