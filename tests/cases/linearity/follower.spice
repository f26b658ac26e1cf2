* follower in place of the MI-DDA: W - VCM = x + follower_cubic x^3 + follower_drift t with
* x = YP1 - VCM, a 40 MOhm load on IBIAS and 10 MOhm from VDD to VSS
.param follower_cubic = 0
.param follower_drift = 0
.subckt midda VDD VSS VCM YP1 YP2 YN1 YN2 W IBIAS
Bfollow W VSS v = v(VCM) + v(YP1, VCM) + follower_cubic * v(YP1, VCM) * v(YP1, VCM) * v(YP1, VCM) + follower_drift * time
Rbias IBIAS VSS 40Meg
Rsupply VDD VSS 10Meg
.ends
