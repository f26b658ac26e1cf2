# filter
set design {
    f0 200.0
    q 1.0
    c1 20e-12
    c_z 0.67e-12
    iset_start 4.5e-9
}

# divider of each DDTA input device: three 0.5 pF units, one R_MOS of
# two pfet pairs 0.42/2.8 per input
dict set design divider {
    cb {0.5e-12 0.5e-12 0.5e-12}
    cb_side 15.62
    rmos {type p w 0.42 l 2.8 stack 2}
}

# MI-DDA of xschem/midda.sch as build/xschem/midda.spice must hold it:
# instance, kit device (p, n, mim) or cell, size, role and nets, d g s b
# for a transistor. Fingers of the pair are named inside xpair.
dict set design dda {
    cell midda
    ports {vdd vss vcm yp1 yp2 yn1 yn2 w ibias}
    ibias 5e-9
    ibias_fast 30e-9
    cc 3e-12
    load 10e-12
    devices {
        xpair      {type bdpair_p_n3_d12x3_sh role pair nets {da kb ka vs db ka kb vs yn1 yn2 w yp1 yp2 vcm bulk_n bulk_p vss}}
        xpair.xma0 {type p w 12 l 3 nf 1 m 1 role m1a nets {da kb vs bulk_n}}
        xpair.xma1 {type p w 12 l 3 nf 1 m 1 role m1a nets {da kb vs bulk_n}}
        xpair.xma2 {type p w 12 l 3 nf 1 m 1 role m2a nets {ka ka vs bulk_n}}
        xpair.xma3 {type p w 12 l 3 nf 1 m 1 role m2a nets {ka ka vs bulk_n}}
        xpair.xmb0 {type p w 12 l 3 nf 1 m 1 role m1b nets {db ka vs bulk_p}}
        xpair.xmb1 {type p w 12 l 3 nf 1 m 1 role m1b nets {db ka vs bulk_p}}
        xpair.xmb2 {type p w 12 l 3 nf 1 m 1 role m2b nets {kb kb vs bulk_p}}
        xpair.xmb3 {type p w 12 l 3 nf 1 m 1 role m2b nets {kb kb vs bulk_p}}
        xm7        {type p w 12 l 3 nf 1 m 1 role m7 nets {ka kb vs bulk_n}}
        xm8        {type p w 12 l 3 nf 1 m 1 role m8 nets {kb ka vs bulk_p}}
        xm3        {type n w 16 l 8 nf 1 m 1 role m3 nets {ka ibias vss vss}}
        xm4        {type n w 16 l 8 nf 1 m 1 role m4 nets {kb ibias vss vss}}
        xm5        {type n w 6 l 4.5 nf 1 m 2 role m5 nets {da da vss vss}}
        xm6        {type n w 6 l 4.5 nf 1 m 2 role m6 nets {db db vss vss}}
        xm9        {type n w 6 l 4.5 nf 1 m 1 role m9 nets {da db vss vss}}
        xm10       {type n w 6 l 4.5 nf 1 m 1 role m10 nets {db da vss vss}}
        xm11       {type n w 6 l 4.5 nf 1 m 2 role m11 nets {n2 db vss vss}}
        xm12       {type n w 6 l 4.5 nf 1 m 2 role m12 nets {n1 da vss vss}}
        xm14       {type p w 16 l 8 nf 1 m 1 role m14 nets {n2 n2 vdd vdd}}
        xm15       {type p w 16 l 8 nf 1 m 1 role m15 nets {n1 n2 vdd vdd}}
        xm16       {type p w 12 l 6 nf 1 m 6 role m16 nets {w n1 vdd vdd}}
        xm13       {type n w 16 l 8 nf 1 m 6 role m13 nets {w ibias vss vss}}
        xmb        {type n w 16 l 8 nf 1 m 1 role mb nets {ibias ibias vss vss}}
        xmrf       {type n w 16 l 8 nf 1 m 1 role mrf nets {pf ibias vss vss}}
        xmp        {type p w 16 l 8 nf 1 m 1 role mp nets {pf pf vdd vdd}}
        xmf        {type p w 16 l 8 nf 1 m 5 role mf nets {vs pf vdd vdd}}
        xms        {type p w 40 l 1 nf 1 m 1 role ms nets {vss pf vs vs}}
        xcc1       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
        xcc2       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
        xcc3       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
        xcc4       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
        xcc5       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
        xcc6       {type mim w 15.62 l 15.62 m 1 role cc nets {n1 w}}
    }
}

# MO-TA: bulk-driven Krummenacher and Joehl stage (k = 0.5), PMOS tails at
# the rail ts that MS holds n UT ln(S_MS/S_MT0) below VDD, gate bias vb
# from the replica MR, simple NMOS diodes under the pair, self-cascode
# gates gp (PMOS) and gn (NMOS) and one self-cascode pair per output.
# Sizes are W/L in um; a composite is {top bottom}.
dict set design ta {
    mirror_n {type n w 16 l 8}
    tail {type p w 16 l 4}
    follower {type p w 64 l 1}
    feed 2
    input {type p w 30 l 1 nf 2}
    degeneration {type p w 15 l 1 nf 1}
    diode {type n w 32 l 1}
    out_n {type n top {w 16 l 2 nf 2} bottom {w 6 l 8}}
    out_p {type p top {w 32 l 2 nf 2} bottom {w 16 l 8}}
}

# DDTA variants: MO-TA outputs in pin order, the MO-TA input net and the
# width factor of the output pairs (DDTA1 sets gm1/gm3). DDTA4 reads node
# Z at YP1, so that its Z loop does not pass through the MI-DDA.
dict set design variants {
    ddta1 {outputs {+} input W trim 1.029}
    ddta2 {outputs {+} input W trim 1.0}
    ddta3 {outputs {- - +} input W trim 1.0}
    ddta4 {outputs {- + -} input YP1 trim 1.0}
}

# biquad: the four variants in the plan's connectivity (instance: pin net),
# C1 on X and C2 on Y in equal MIM units, 44 and 48 for the trimmed C2/C1,
# and one common-centroid mirror each for ISET and IBIAS. X, Y and Z are
# the current input pins I1, I2 and I3.
dict set design biquad {
    unit_side 14.885
    c1_units 44
    c2_units 48
    mirror mirror_p_11111_sc4
    ddta {
        XD1 {cell ddta1 YP1 V1 YP2 VCM YN1 V2 YN2 VCM W w1 OP1 I1}
        XD2 {cell ddta2 YP1 I1 YP2 V3 YN1 V4 YN2 VCM W VO3 OP1 I2}
        XD3 {cell ddta3 YP1 I2 YP2 V5 YN1 V6 YN2 VCM W VO2 ON1 I1 ON2 I2 OP1 I3}
        XD4 {cell ddta4 YP1 I3 YP2 VCM YN1 VCM YN2 VCM W VO1 ON1 I3 OP1 IO1 ON2 IO2}
    }
}
