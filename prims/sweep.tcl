set prim::sweep {
    guardring guardring_p_10x10 {width 10 height 10 type p ring 0.5 pitch 0.5}
    guardring guardring_n_20x8 {width 20 height 8 type n ring 0.42 pitch 0.4}
    guardring guardring_n_dnw_12x12 {width 12 height 12 type n ring 0.5 pitch 0.6 dnw 1}
    guardring guardring_p_1x1 {width 1 height 1 type p ring 0.42 pitch 0.4}
    guardring guardring_p_240x200 {width 240 height 200 type p ring 0.5 pitch 0.5}
    rmos rmos_p_0p42x0p35_s1 {type p w 0.42 l 0.35 stack 1}
    rmos rmos_p_0p42x2_s1 {type p w 0.42 l 2 stack 1}
    rmos rmos_p_0p42x4_s2 {type p w 0.42 l 4 stack 2}
    rmos rmos_p_0p42x2p8_s2 {type p w 0.42 l 2.8 stack 2}
    rmos rmos_n_0p42x0p15_s1 {type n w 0.42 l 0.15 stack 1}
    rmos rmos_n_0p42x4_s2 {type n w 0.42 l 4 stack 2}
    rmos rmos_p_1x8_s4 {type p w 1 l 8 stack 4}
}
lappend prim::sweep \
    mimarray mimarray_1x1_d {side 15.6 per_group 1 groups 1 dummies 1} \
    mimarray mimarray_2x3_d {side 15.6 per_group 3 groups 2 dummies 1 columns 3} \
    mimarray mimarray_2x2 {side 11.0 per_group 2 groups 2 dummies 0 columns 2} \
    mimarray mimarray_1x2_3um {side 3.0 per_group 2 groups 1 dummies 1 columns 2} \
    mimarray mimarray_2x40_d {side 15.6 per_group 40 groups 2 dummies 1 columns 10}
lappend prim::sweep \
    bdpair bdpair_p_n3_cb0p5 {type p w 4 l 1 nf 2 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n2_cb0p25 {type p w 2 l 0.5 nf 4 inputs 2 cb 0.25 rmos_w 0.42 rmos_l 0.35 rmos_stack 1} \
    bdpair bdpair_n_n2_cb0p25 {type n w 2 l 0.5 nf 2 inputs 2 cb 0.25 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_n_n3_cb0p5 {type n w 4 l 1 nf 2 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n1_l0p35 {type p w 0.42 l 0.35 nf 2 inputs 1 cb 0.1 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n4_l4 {type p w 8 l 4 nf 4 inputs 4 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n3_d4x6 {type p w 4 l 6 nf 4 diode 1 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 4 rmos_stack 2} \
    bdpair bdpair_p_n3_d4x6_sh {type p w 4 l 6 nf 4 diode 1 shared 1 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 2.8 rmos_stack 2} \
    bdpair bdpair_p_n3_d12x3_sh {type p w 12 l 3 nf 4 diode 1 shared 1 inputs 3 cb 0.5 rmos_w 0.42 rmos_l 2.8 rmos_stack 2}
lappend prim::sweep \
    mirror mirror_p_1x1_l1 {type p w 2 l 1 ratios {1 1}} \
    mirror mirror_n_1x3_l0p15 {type n w 1 l 0.15 ratios {1 3}} \
    mirror mirror_p_112_l0p35 {type p w 1 l 0.35 ratios {1 1 2} dummies 2} \
    mirror mirror_n_1x1x1_sc8 {type n w 1 l 1 ratios {1 1 1} cascode 8} \
    mirror mirror_p_11111_sc4 {type p w 2 l 1 ratios {1 1 1 1 1} cascode 4 rows 1}
