MI-DDA noise of W referred to YP1, integrated from 1 Hz to 200 Hz
Xdut vdd 0 vcm yp1 yp2 yn1 yn2 w ibias midda
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vyp1 yp1 vcm dc 0 ac 1
Vyp2 yp2 vcm dc 0
Vyn1 yn1 vcm dc 0
Vyn2 yn2 vcm dc 0
Ibias vdd ibias dc {ibias}
Cload w 0 10p
.param ibias = 5n
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 vntol=1e-6 itl1=50000 itl2=50000
.control
* no transient fallback, so an operating point that does not converge voids the run; Sparse 1.3,
* since ngspice has no noise analysis with KLU
optran 1 1 1 0 0 0
noise v(w) vyp1 dec 20 1 200
let noise_uvrms = 1e6 * inoise_total
echo "noise_uvrms = $&noise_uvrms"
let output_uvrms = 1e6 * onoise_total
echo "output_noise_uvrms = $&output_uvrms"
.endc
.end
