prim::cell_begin nested_pair_noring
set array [prim::mimarray nested_pair_noring {side 15.6 per_group 1 groups 1 dummies 1}]
eval [dict get $array draw]
case_fet 20 20 p BA
case_end nested_pair_noring [dict get $array ports] [concat [dict get $array body] {"XM0 D G S BA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"}]
