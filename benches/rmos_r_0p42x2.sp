R_MOS small-signal resistance at 0 V across, terminals and well at VCM
Xdut a b well rmos_p_0p42x2_s1
Va a 0 dc {vdd/2} ac 1
Vb b 0 dc {vdd/2}
Vwell well 0 dc {vdd/2}
.options gmin=1e-15
.control
ac lin 1 1m 1m
let r_gohm = 1e-9 / real(i(vb))
echo "r_gohm = $&r_gohm"
.endc
.end
