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
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 vntol=1e-6 itl1=50000 itl2=50000 klu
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
        set at = ""
        set settled = 1
      else
        * hold the operating point until the last quarter drifts by less than 0.1 mV
        set stop = 20
        set settled = 0
        set tries = 0
        while $settled = 0 and $tries < 4
          let step = $stop / 400
          tran $&step $stop 0 $&step
          linearize v(w) v(vcm) v(xdut.bulk_p) v(xdut.bulk_n)
          let reached = length(v(w))
          set reached = "$&reached"
          strcmp missing "$reached" ""
          if $missing = 0
            echo "Error: no solution with gmin $leak, so no figure of this corner"
            quit
          end
          let w_drift = vecmax(v(w)[300,400]) - vecmin(v(w)[300,400])
          let p_drift = vecmax(v(xdut.bulk_p)[300,400]) - vecmin(v(xdut.bulk_p)[300,400])
          let n_drift = vecmax(v(xdut.bulk_n)[300,400]) - vecmin(v(xdut.bulk_n)[300,400])
          compose drifts values $&w_drift $&p_drift $&n_drift
          let drift = vecmax(drifts)
          if drift < 1e-4
            set settled = 1
          else
            let longer = 4 * $stop
            set stop = "$&longer"
          end
          let tries = $tries + 1
          set tries = "$&tries"
        end
        let drift_mv = 1000 * drift
        echo "drift_mv = $&drift_mv"
        let index = length(v(w)) - 1
        set at = "[$&index]"
      end
      * microvolts from VCM, so that the six digits kept below resolve 0.1 uV
      let output = 1e6 * (v(w)$at - v(vcm)$at)
      let driven = 1e6 * (v(xdut.bulk_p)$at - v(vcm)$at)
      let fed_back = 1e6 * (v(xdut.bulk_n)$at - v(vcm)$at)
      if $level > 0
        set w_up = "$&output"
        set p_up = "$&driven"
        set n_up = "$&fed_back"
        set settled_up = $settled
      else
        set w_down = "$&output"
        set p_down = "$&driven"
        set n_down = "$&fed_back"
        set settled_down = $settled
      end
    end
    let slope = ($w_up - $w_down) / 2e4
    let track_dc_pct = 100 * abs(slope - 1)
    let beta_step = ($p_up - $p_down) / 2e4
    let beta_n_step = ($n_up - $n_down) / ($w_up - $w_down)
    if $settled_up = 0 or $settled_down = 0
      * still drifting after the last extension
      let track_dc_pct = 100
    end
    echo "gmin $leak from $start"
    echo "track_dc_pct = $&track_dc_pct"
    echo "beta_dc = $&beta_step"
    echo "beta_n_dc = $&beta_n_step"
  end
end
.endc
.end
