one figure read at two time steps, against a tenth of its limit
Vnone none 0 dc 0
Rnone none 0 1
.control
set settled = 1
set figure = track_dc_pct
set coarse = 1
set fine = 1
set allowed = 0.1
set failing = 100
.include $ROOT/benches/decide.inc
.endc
.end
