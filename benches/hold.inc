* the deck sets hold_stop, hold_tries and hold_nodes, and reads settled, hold_coarse and hold_fine
* (the plots of both steps, each linearized to 401 points)

* hold until the last quarter drifts by less than 0.1 mV, four times longer on each try
set hold_length = $hold_stop
set settled = 0
set hold_count = 0
while $settled = 0 and $hold_count < $hold_tries
  let hold_step = $hold_length / 400
  tran $&hold_step $hold_length 0 $&hold_step
  if $sim_status ne 0
    echo "Error: the transient of $hold_length s failed, so no figure of this corner"
    quit 1
  end
  set hold_raw = $curplot
  linearize
  destroy $hold_raw
  if $hold_count > 0
    destroy $hold_coarse
  end
  set hold_coarse = $curplot

  let drift = 0
  foreach node $hold_nodes
    let move = vecmax(v($node)[300,400]) - vecmin(v($node)[300,400])
    if move > drift
      let drift = move
    end
  end
  let drift_mv = 1000 * drift
  echo "drift_mv = $&drift_mv"
  if drift < 1e-4
    set settled = 1
  else
    let longer = 4 * $hold_length
    set hold_length = "$&longer"
  end
  let hold_count = $hold_count + 1
  set hold_count = "$&hold_count"
end

* the same length again at a maximum step five times smaller
set hold_fine = $hold_coarse
if $settled = 1
  let hold_step = $hold_length / 400
  let hold_fine_step = hold_step / 5
  tran $&hold_step $hold_length 0 $&hold_fine_step
  if $sim_status ne 0
    echo "Error: the transient of $hold_length s failed, so no figure of this corner"
    quit 1
  end
  set hold_raw = $curplot
  linearize
  destroy $hold_raw
  set hold_fine = $curplot
end
