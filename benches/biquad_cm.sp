biquad CM responses at IO1 and IO2: I1 into X, I2 out of Y, I3 into Z with copies drawn from X and Y, netlisted from xschem/biquad_cm_tb.sch by xschem/netlist.tcl
xdut vdd 0 vcm v1 v2 v3 v4 v5 v6 x y z vo1 vo2 vo3 io1 io2 iset ibias biquad
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vio1 io1 vcm dc 0
Vio2 io2 vcm dc 0
Iset iset 0 dc {iset}
Ibias ibias 0 dc {ibias}
Cvo1 vo1 0 10p m=1
Cvo2 vo2 0 10p m=1
Cvo3 vo3 0 10p m=1
Bthermal ut 0 v = 8.617333e-5 * (temper + 273.15) m=1
V1 v1 vcm dc 0 ac 0
Rl1 v1 0 1meg m=1
V2 v2 vcm dc 0 ac 0
Rl2 v2 0 1meg m=1
V3 v3 vcm dc 0 ac 0
Rl3 v3 0 1meg m=1
V4 v4 vcm dc 0 ac 0
Rl4 v4 0 1meg m=1
V5 v5 vcm dc 0 ac 0
Rl5 v5 0 1meg m=1
V6 v6 vcm dc 0 ac 0
Rl6 v6 0 1meg m=1
Ii1 vcm x dc 0 ac 0
Ii2 y vcm dc 0 ac 0
Ii3 vcm z dc 0 ac 0
Ic3x x vcm dc 0 ac 0
Ic3y y vcm dc 0 ac 0
.param iset = 6.0007n
.param ibias = 5n
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=100 itl2=100 klu method=gear
.control
.include $ROOT/benches/biquad_cm.inc
.endc
.end
