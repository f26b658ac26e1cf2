DDTA1 transconductance of each output at ISET/sqrt(10), ISET and ISET sqrt(10) from 2 mV steps on YP1, and output conductance at ISET
Xdut vdd 0 vcm yp1 vcm vcm vcm w op1 iset ibias ddta1
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 ac 1 pwl(0 0 1m 0 1.001m 0.002 2m 0.002 2.001m 0 4m 0 4.001m 0.002 5m 0.002 5.001m 0 8m 0 8.001m 0.002)
Vop1 op1 vcm dc 0 ac 0
Iset vdd iset dc {iset} pwl(0 {iset} 2m {iset} 3m {iset / sqrt(10)} 5m {iset / sqrt(10)} 7m {iset * sqrt(10)})
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param iset = 6.0007n
.param ibias = 5n
* small-signal figures, so abstol 1e-15 A and vntol 1e-6 V; the op bench holds the bulk levels
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-6 itl1=50000 itl2=50000 klu
.control
set ta_out = ( op1 )
.include $ROOT/benches/cell_gm.inc
.endc
.end
