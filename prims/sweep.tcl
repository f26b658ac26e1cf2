set prim::sweep {
    guardring guardring_p_10x10 {width 10 height 10 type p ring 0.5 pitch 0.5}
    guardring guardring_n_20x8 {width 20 height 8 type n ring 0.42 pitch 0.4}
    guardring guardring_n_dnw_12x12 {width 12 height 12 type n ring 0.5 pitch 0.6 dnw 1}
    rmos rmos_p_0p42x0p35_s1 {type p w 0.42 l 0.35 stack 1}
    rmos rmos_p_0p42x2_s1 {type p w 0.42 l 2 stack 1}
    rmos rmos_p_0p42x4_s2 {type p w 0.42 l 4 stack 2}
    rmos rmos_n_0p42x0p15_s1 {type n w 0.42 l 0.15 stack 1}
}
lappend prim::sweep \
    mimarray mimarray_1x1_d {side 15.6 per_group 1 groups 1 dummies 1} \
    mimarray mimarray_2x3_d {side 15.6 per_group 3 groups 2 dummies 1 columns 3} \
    mimarray mimarray_2x2 {side 11.0 per_group 2 groups 2 dummies 0 columns 2}
lappend prim::sweep \
    bdpair bdpair_p_n3_cb0p5 {type p w 4 l 1 nf 2 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n2_cb0p25 {type p w 2 l 0.5 nf 4 inputs 2 cb 0.25 rmos_w 0.42 rmos_l 0.35 rmos_stack 1} \
    bdpair bdpair_n_n2_cb0p25 {type n w 2 l 0.5 nf 2 inputs 2 cb 0.25 rmos_w 0.42 rmos_l 4 rmos_stack 2}
