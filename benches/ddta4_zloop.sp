DDTA4 loop through node Z at ISET sqrt(10) with 10 pF on W, opened at Z
Xdut vdd 0 vcm z vcm vcm vcm w on1 op1 on2 iset ibias ddta4
Vdd vdd 0 dc {vdd}
Vcm vcm 0 dc {vdd/2}
Vop1 op1 vcm dc 0
Von2 on2 vcm dc 0
Iset vdd iset dc {iset * sqrt(10)}
Ibias vdd ibias dc {ibias}
Cload w 0 10p
* Z held by vz and ON1 by von1, each at VCM
Vz z vcm dc 0 ac 0
Von1 on1 vcm dc 0 ac 0
.param iset = 6.0007n
.param ibias = 5n
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=50000 itl2=50000 klu
.control
* no transient fallback, so an operating point that does not converge voids the run
optran 1 1 1 0 0 0
op
let reached = length(v(w))
set reached = "$&reached"
strcmp missing "$reached" ""
if $missing = 0
  echo "Error: no operating point, so no figure of this corner"
  quit
end

* the loop opened at Z: T = -G / (Y_YP1 + Y_ON1), G the current that ON1 drives into Z per volt on YP1
alter vz ac = 1
alter von1 ac = 0
ac dec 50 10 1e6
set driven = $curplot
let drive = i(von1)
let input = -i(vz)
alter vz ac = 0
alter von1 ac = 1
ac dec 50 10 1e6
let output = -i(von1)
let node = {$driven}.input + output
let loop = -{$driven}.drive / node
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
let z_pf = 1e12 * imag(node) / (2 * pi * frequency)
meas ac ugf when loop_mag = 1 fall = 1
meas ac phase_at_ugf find loop_deg at = ugf
meas ac cz_at_ugf find z_pf at = ugf
let margin = 180 + phase_at_ugf
echo "pm_deg = $&margin"
echo "ugf_hz = $&ugf"
echo "cz_pf = $&cz_at_ugf"
.endc
.end
