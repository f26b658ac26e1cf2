* oscillation: VO2's swing from 40 ms to 50 ms after the supplies come on; a swinging filter has
* no operating point to seek, and benches/biquad.tcl dc reads a swing above 10 mV as -200 dB
tran 10u 50m 0 0.1m uic
meas tran ring_low min v(vo2) from = 40m to = 50m
meas tran ring_high max v(vo2) from = 40m to = 50m
let ring_swing = ring_high - ring_low
echo "dc_ring $&ring_swing"

* each level of V1 from its operating point (as in the op bench), kicked by 1 mV for 1 ms and held
* for 20 s; benches/biquad.tcl dc reads the points
if ring_swing <= 10m
  optran 0 0 0 10m 60 0

  foreach leak 1e-15 1e-18
    option gmin=$leak
    foreach level -10m 0 10m
      alter @v1[dc] = $level
      tran 1m 20 0 20m
      if $sim_status ne 0
        echo "Error: the transient at V1 = VCM + $level failed, so no figure of this corner"
        quit 1
      end
      meas tran dc_op find v(vo2) at = 0
      meas tran dc_vcm find v(vcm) at = 0
      meas tran dc_held find v(vo2) at = 100m
      meas tran dc_end find v(vo2) at = 20
      meas tran dc_low min v(vo2) from = 15 to = 20
      meas tran dc_high max v(vo2) from = 15 to = 20
      let drift = dc_high - dc_low
      echo "dc_point $leak $level $&dc_vcm $&dc_op $&dc_held $&dc_end $&drift"
    end
  end
end
