* tt at 85 C, where the source junctions of the pair rule its bulk nodes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85
.param vdd=0.5
