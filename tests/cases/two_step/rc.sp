RC node stepped by 100 mV, held from its operating point and read at two time steps
Vstep in 0 dc 0 pwl(0 0 1m 0.1)
Rslow in node 1T
Cslow node 0 1p
Rprobe node probe 1k
.options gmin=1e-15 abstol=1e-18 reltol=1e-6 vntol=1e-8
.control
set hold_stop = 20
set hold_tries = 4
set hold_nodes = ( node )
.include $ROOT/benches/hold.inc
foreach reading $hold_coarse $hold_fine
  setplot $reading
  let level_mv = 1000 * v(node)[400]
end
set figure = level_mv
set coarse = "{$hold_coarse}.level_mv"
set fine = level_mv
set allowed = 0.1
set failing = 1e6
.include $ROOT/benches/decide.inc
.endc
.end
