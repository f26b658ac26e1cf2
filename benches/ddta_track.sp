MI-DDA tracking of YP1 at DC and at 10 Hz, with the open-loop gain and the divider gains
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 ac 1
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0 ac 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
* reltol 1e-5, since at 1e-6 no operating point converges at ss and tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-5 vntol=1e-8 itl1=50000 itl2=50000 klu method=gear
.control
* no transient fallback, so an operating point that does not converge voids the run; KLU, since
* Sparse 1.3 gives up on the bulk nodes at ss and tt_cold
optran 1 1 1 0 0 0

foreach leak 1e-15 1e-18
  option gmin=$leak

  * loop gains at VCM, from YP1 and from YN1: W = a_p bulk_p - a_n bulk_n
  alter vyp1 dc = 0
  op
  let reached = length(v(w))
  set reached = "$&reached"
  strcmp missing "$reached" ""
  if $missing = 0
    echo "Error: no solution with gmin $leak, so no figure of this corner"
    quit
  end
  foreach frequency 1e-6 10
    alter vyp1 ac = 1
    alter vyn1 ac = 0
    ac lin 1 $frequency $frequency
    set from_p = $curplot
    alter vyp1 ac = 0
    alter vyn1 ac = 1
    ac lin 1 $frequency $frequency
    let w_p = {$from_p}.v(w)
    let p_p = {$from_p}.v(xdut.bulk_p)
    let n_p = {$from_p}.v(xdut.bulk_n)
    let w_n = v(w)
    let p_n = v(xdut.bulk_p)
    let n_n = v(xdut.bulk_n)
    let a_n = (p_p * w_n - w_p * p_n) / (n_p * p_n - p_p * n_n)
    let beta_p = p_p
    let beta_n = n_p / w_p
    let track = 100 * mag(1 - w_p)
    let a_mag = mag(a_n)
    let a_deg = 180 / pi * ph(a_n)
    let beta_mag = mag(beta_p)
    let beta_deg = 180 / pi * ph(beta_p)
    let beta_n_mag = mag(beta_n)
    let beta_n_deg = 180 / pi * ph(beta_n)
    if $frequency = 10
      echo "gmin $leak at 10 Hz"
      echo "track_10hz_pct = $&track"
      echo "a_10hz = $&a_mag"
      echo "a_10hz_deg = $&a_deg"
      echo "beta_10hz = $&beta_mag"
      echo "beta_10hz_deg = $&beta_deg"
      echo "beta_n_10hz = $&beta_n_mag"
      echo "beta_n_10hz_deg = $&beta_n_deg"
    else
      echo "gmin $leak at 1 uHz"
      echo "a_dc = $&a_mag"
      echo "track_linear_pct = $&track"
    end
  end
  alter vyp1 ac = 1
  alter vyn1 ac = 0

  * DC tracking from the operating points at +/-10 mV and from transients held from them, with the
  * divider gains of the same steps, since the R_MOS conductance moves over 10 mV
  foreach start op tran
    strcmp from_op "$start" "op"
    foreach level 0.01 -0.01
      alter vyp1 dc = $level
      if $from_op = 0
        op
        let reached = length(v(w))
        set reached = "$&reached"
        strcmp missing "$reached" ""
        if $missing = 0
          echo "Error: no solution with gmin $leak, so no figure of this corner"
          quit
        end
        set settled = 1
        set hold_coarse = $curplot
        set hold_fine = $curplot
      else
        set hold_stop = 20
        set hold_tries = 4
        set hold_nodes = ( w xdut.bulk_p xdut.bulk_n )
        .include $ROOT/benches/hold.inc
      end
      foreach reading $hold_coarse $hold_fine
        setplot $reading
        let index = length(v(w)) - 1
        * a held step reads the mean of its last quarter, where single points scatter by tens of uV
        if index > 0
          let output = mean(v(w)[300,400]) - mean(v(vcm)[300,400])
          let driven = mean(v(xdut.bulk_p)[300,400]) - mean(v(vcm)[300,400])
          let fed_back = mean(v(xdut.bulk_n)[300,400]) - mean(v(vcm)[300,400])
        else
          let output = v(w) - v(vcm)
          let driven = v(xdut.bulk_p) - v(vcm)
          let fed_back = v(xdut.bulk_n) - v(vcm)
        end
      end
      if $level > 0
        set up_coarse = $hold_coarse
        set up_fine = $hold_fine
        set settled_up = $settled
      else
        set down_coarse = $hold_coarse
        set down_fine = $hold_fine
        set settled_down = $settled
      end
    end
    echo "gmin $leak from $start"

    * 100 % where a step is unsettled or undecided
    set settled = 0
    if $settled_up = 1 and $settled_down = 1
      set settled = 1
    end
    set figure = track_dc_pct
    set coarse = "100 * abs(({$up_coarse}.output - {$down_coarse}.output) / 0.02 - 1)"
    set fine = "100 * abs(({$up_fine}.output - {$down_fine}.output) / 0.02 - 1)"
    set allowed = 0.1
    set failing = 100
    .include $ROOT/benches/decide.inc
    let beta_step = ({$up_fine}.driven - {$down_fine}.driven) / 0.02
    let beta_n_step = ({$up_fine}.fed_back - {$down_fine}.fed_back) / ({$up_fine}.output - {$down_fine}.output)
    echo "beta_dc = $&beta_step"
    echo "beta_n_dc = $&beta_n_step"
  end
end
.endc
.end
