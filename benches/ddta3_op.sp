DDTA3 operating point, supply current and saturation slack of the MI-DDA and the MO-TA
Xdut vdd 0 vcm vcm vcm vcm vcm w on1 on2 op1 iset ibias ddta3
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Von1 on1 vcm dc 0
Von2 on2 vcm dc 0
Vop1 op1 vcm dc 0
Iset vdd iset dc {iset}
Ibias vdd ibias dc {ibias}
Cload w 0 10p
Bthermal ut 0 v = 8.617333e-5 * (temper + 273.15)
.param iset = 6.0007n
.param ibias = 5n
* reltol 1e-4, since with the MO-TA on W no operating point converges at 1e-5 at ss and tt_cold
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
set ta_mc = ( 1 2 )
set ta_q = ( 1 2 )
set ta_out = ( on1 on2 op1 )
.include $ROOT/benches/cell_op.inc
.endc
.end
