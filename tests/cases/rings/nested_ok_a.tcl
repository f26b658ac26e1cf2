prim::cell_begin nested_ok_a
set array [prim::mimarray nested_ok_a {side 15.6 per_group 1 groups 1 dummies 1}]
set pair {prim::draw_ring [case_grow [case_fet 20 20 p BA] 1.0] p 0.5 0.5 0 ""}
eval [dict get $array draw]
eval $pair
case_end nested_ok_a [dict get $array ports] [concat [dict get $array body] {"XM0 D G S BA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5"}]
