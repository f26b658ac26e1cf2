MI-DDA pull of W on the bulk of its divider side, with the junctions of the pair and of M7
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Ecm vcm 0 vdd 0 0.5
Vyp1 yp1 vcm dc 0
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
.param ramp = 1m

* one pair beside the midda, its pins set to the midda's levels times a ramp that is 1 at DC
Xside da ga ka sa db gb kb sb ia1 ia2 ia3 ib ib ib ba bb 0 bdpair_p_n3_d12x3_sh
Vramp ramp 0 dc 1 pwl(0 0 {ramp} 1)
* M7 of the midda, whose bulk is on the same divider node
XM7side ka ga sa ba sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.4' as='int((nf+2)/2) * W/nf * 0.4'
+ pd='2*int((nf+1)/2) * (W/nf + 0.4)' ps='2*int((nf+2)/2) * (W/nf + 0.4)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Eda da 0 ramp 0 {vdd/2}
Ega ga 0 ramp 0 {vdd/2}
Eka ka 0 ramp 0 {vdd/2}
Esa sa 0 ramp 0 {vdd}
Edb db 0 ramp 0 {vdd/2}
Egb gb 0 ramp 0 {vdd/2}
Ekb kb 0 ramp 0 {vdd/2}
Esb sb 0 ramp 0 {vdd}
Eib ib 0 ramp 0 {vdd/2}
Eia1 ja1 0 ramp 0 {vdd/2}
Eia2 ja2 0 ramp 0 {vdd/2}
Eia3 ja3 0 ramp 0 {vdd/2}
Via1 ia1 ja1 dc 0
Via2 ia2 ja2 dc 0
Via3 ia3 ja3 dc 0
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run; reltol is
* 1e-4 for the operating points, since tighter ones fail after minutes on some states of the midda
* and of the set pair, and 1e-5 in the transient, where 1e-6 holds the step of the settled pair
* near 0.1 ms at tt_hot
optran 1 1 1 0 0 0
let supply = @vdd[dc]
let bias = @ibias[dc]
set limit_mv = 14
set failing_mv = -999
set swing = 0.15

* the midda's net on the pair's sources
set source = xdut.vs

* the transient takes the pins of the operating point with gmin 1e-15 before it
foreach leak 1e-18 1e-15 tran
  set held = 0
  strcmp last "$leak" "tran"
  if $last = 0
    set held = 1
  end
  if $held = 0
    option gmin=$leak

    * levels of the pair's pins in the midda at VCM
    alter vdd dc = $&supply
    alter ibias dc = $&bias
    op
    let reached = length(v(xdut.da))
    set reached = "$&reached"
    strcmp missing "$reached" ""
    if $missing = 0
      echo "Error: no operating point of the midda with gmin $leak"
      quit
    end
    let level_da = v(xdut.da)
    let level_ga = v(xdut.kb)
    let level_ka = v(xdut.ka)
    let level_db = v(xdut.db)
    let level_gb = v(xdut.ka)
    let level_kb = v(xdut.kb)
    let level_source = v($source)
    let level_vcm = v(vcm)
    let level_low = v(vcm) - $swing
    set level_vcm = "$&level_vcm"
    set level_low = "$&level_low"
    alter eda gain = $&level_da
    alter ega gain = $&level_ga
    alter eka gain = $&level_ka
    alter edb gain = $&level_db
    alter egb gain = $&level_gb
    alter ekb gain = $&level_kb
    alter esa gain = $&level_source
    alter esb gain = $&level_source
    alter eib gain = $&level_vcm
    alter eia1 gain = $&level_vcm
    alter eia2 gain = $&level_vcm
    let midda_bulk = 1000 * v(xdut.bulk_n)
    let midda_w = 1000 * (v(w) - v(vcm))
    echo "pins: da $&level_da, ga $&level_ga, ka $&level_ka, db $&level_db, gb $&level_gb, kb $&level_kb, sources $&level_source; bulk_n of the midda $&midda_bulk mV with W - VCM at $&midda_w mV"

    * the midda is switched off from here, so that each run solves the pair alone
    alter vdd dc = 0
    alter ibias dc = 0
  end

  if $held = 1
    * from a power-up ramp of the pair, held until BA settles, then again at a step five times
    * finer; gear, since trap rings on the stiff bulk nodes at long steps
    option reltol=1e-5 method=gear
  end
  set settled = 1
  foreach end vcm low
    strcmp at_vcm "$end" "vcm"
    if $at_vcm = 0
      alter eia3 gain = $level_vcm
    else
      alter eia3 gain = $level_low
    end
    if $held = 1
      set stop = 2
      set tries = 0
      set parts = 80
      set calm = 0
      while $tries < 4
        let step = $stop / 400
        let largest = $stop / $parts
        tran $&step $stop 0 $&largest
        linearize
        set hold = $stop
        let reached = length(v(ba))
        set reached = "$&reached"
        strcmp missing "$reached" ""
        if $missing = 0
          echo "Error: the transient at the $end end did not run"
          quit
        end
        let drift = 1000 * (vecmax(v(ba)[300,400]) - vecmin(v(ba)[300,400]))
        let bulk = 1000 * v(ba)[400]
        let junction = 1e12 * (i(via1)[400] + i(via2)[400] + i(via3)[400])
        echo "$end end held $stop s, step $stop/$parts: bulk $&bulk mV, junction $&junction pA, drift $&drift mV"
        let calm = drift lt $limit_mv / 100
        set calm = "$&calm"
        if $parts = 80
          if $calm = 1
            if $at_vcm = 0
              set coarse_vcm = "$&bulk"
            else
              set coarse_low = "$&bulk"
            end
            set parts = 400
          else
            let longer = 4 * $stop
            set stop = "$&longer"
            let tries = $tries + 1
            set tries = "$&tries"
          end
        else
          set tries = 4
        end
      end
      if $calm = 0
        set settled = 0
        echo "undecided: BA at the $end end still drifts after $hold s"
      end
    else
      op
      let reached = length(v(ba))
      set reached = "$&reached"
      strcmp missing "$reached" ""
      if $missing = 0
        echo "Error: no operating point of the pair with gmin $leak at the $end end"
        quit
      end
      let bulk = 1000 * v(ba)
      let junction = 1e12 * (i(via1) + i(via2) + i(via3))
    end
    if $at_vcm = 0
      set bulk_vcm = "$&bulk"
      set junction_vcm = "$&junction"
    else
      set bulk_low = "$&bulk"
      set junction_low = "$&junction"
    end
  end
  alter eia3 gain = $level_vcm

  if $held = 1
    * the two steps must agree within a tenth of the limit
    echo "held transient"
    if $settled = 0
      let pull = $failing_mv
    else
      let coarse = $coarse_vcm - $coarse_low
      let fine = $bulk_vcm - $bulk_low
      let pull = coarse
      if fine < coarse
        let pull = fine
      end
      if abs(coarse - fine) > $limit_mv / 10
        echo "undecided: the pull reads $&coarse mV and $&fine mV at steps five times apart"
        let pull = $failing_mv
      end
    end
  else
    echo "operating point with gmin $leak"
    let pull = $bulk_vcm - $bulk_low
  end
  echo "pull_mv = $&pull"
  echo "junction_vcm_pa = $junction_vcm"
  echo "junction_low_pa = $junction_low"
  echo "bulk_vcm_mv = $bulk_vcm"
  echo "bulk_low_mv = $bulk_low"
end
.endc
.end
