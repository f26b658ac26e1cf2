MIMO-DDTA
=========

The DDTA forms Vw = (Vy+1 + Vy+2) - (Vy-1 + Vy-2) at a low-impedance output W and turns Vw into output currents of either sign. It is built from a multiple-input differential difference amplifier (MI-DDA) in unity-gain feedback and a multiple-output transconductor (MO-TA), as in "0.5-V 281-nW Versatile Mixed-Mode Filter Using Multiple-Input/Output Differential Difference Transconductance Amplifiers", Section 2. The MI-DDA, the MO-TA and the four DDTA variants that the biquad instantiates are drawn and held to their rows on the schematic. The layout is not built yet.

MI-DDA
------

The MI-DDA is a two-stage amplifier. Its first stage is a non-tailed bulk-driven pair on two three-input C_B dividers, with partial positive feedback (PPF) from an upper and a lower cross-coupled pair, and a current mirror to a single output n1. The second stage M16, M13 drives W and is compensated by Cc from n1 to W. The positive side takes YP1, YP2 and VCM, and the negative side takes YN1, YN2 and W, so W follows the difference of the sums with beta = 1/3 on each side.

Each side of the pair is one well of ``prim::bdpair`` with ``diode 1`` and shared sources (cell ``bdpair_p_n3_d12x3_sh``). It holds an output device and a diode-connected device of the same size on the same bulk, the bulk being fed by three 0.5 pF MIM units and three R_MOS, each two cut-off pfet pairs of 0.42/2.8 in series. The gate of each output device is the diode node of the other side. A common-mode move of the bulks then moves both diode nodes so that the output currents do not change, and a differential move reaches the output devices through the bulk and through the gate with the same sign. The diode nodes carry the upper PPF pair M7, M8, whose bulks are on the same divider nodes as the pair, so that m2 stays at the width ratio whatever the bulk level. The lower PPF pair M9, M10 acts on the diodes M5, M6, which M12 and M11 mirror to the output. The sinks M3 and M4 set the pair's current from IBIAS. m1 and m2 are 0.5 by finger count (one finger of the cross-coupled device against two of the diode).

The sources of the pair and of M7, M8 sit on an internal rail vs, not on VDD, so the source-well junctions of the pair are forward biased by less and draw less bulk current. MRF mirrors IBIAS into the diode MP, MF (m = 5) feeds vs with about 5 x IBIAS, and the follower MS, whose gate is on the diode node pf, takes what the first stage does not draw. vs therefore settles below VDD by the difference of the VSG of MP and MS, about n UT ln((I_MP/S_MP)/(I_MS/S_MS)), which is 119 mV to 148 mV (4.7 to 5.7 UT) over the corners and both supplies (see Sizing). MS sits in its own n-well on vs.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 0.5 V rail and ground
   * - VCM
     - input
     - signal ground, third input of the positive side
   * - YP1, YP2
     - input
     - capacitive inputs of the positive side
   * - YN1, YN2
     - input
     - capacitive inputs of the negative side
   * - W
     - output
     - difference output, also the third input of the negative side
   * - IBIAS
     - input
     - bias current, sunk into the diode MB; 5 nA

Devices
~~~~~~~

Every device is a ``pfet_01v8_lvt`` or ``nfet_01v8_lvt`` or a ``cap_mim_m3_1`` unit, and every transistor carries the junctions of the diffusion that its layout will have (0.4 um strips, see Layout primitives). Parallel devices are kit devices with ``m`` or fingers of the primitive, never ``m`` on a subcircuit of the project's own. ``design/table.tcl`` holds the same table, and ``make sizing`` stops when the netlist differs from it.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - count
     - role
     - reference (Table 2)
   * - M1A, M1B (in ``bdpair_p_n3_d12x3_sh``)
     - pfet
     - 12/3
     - 2 fingers each
     - bulk-driven output devices, gate on the other side's diode node, source on vs
     - 16/3
   * - M2A, M2B (in ``bdpair_p_n3_d12x3_sh``)
     - pfet
     - 12/3
     - 2 fingers each
     - bulk-driven diodes, nodes ka and kb, source on vs
     - 16/3
   * - C_B (in ``bdpair_p_n3_d12x3_sh``)
     - MIM
     - 15.62/15.62
     - 3 per side
     - 0.5 pF divider units
     - 0.5 pF
   * - R_MOS (in ``bdpair_p_n3_d12x3_sh``)
     - pfet
     - 0.42/2.8
     - 4 per input
     - two cut-off pairs in series per input
     - 4/5
   * - M7, M8
     - pfet
     - 12/3
     - 1
     - upper PPF pair, source on vs, bulk on bulk_n and bulk_p
     - 8/3
   * - M3, M4
     - nfet
     - 16/8
     - 1
     - sinks of ka and kb
     - 8/3
   * - M5, M6
     - nfet
     - 6/4.5
     - m = 2
     - lower diodes, nodes da and db
     - 8/3
   * - M9, M10
     - nfet
     - 6/4.5
     - 1
     - lower PPF pair
     - 4/3
   * - M11, M12
     - nfet
     - 6/4.5
     - m = 2
     - mirrors of M6 and M5
     - 8/3
   * - M14, M15
     - pfet
     - 16/8
     - 1
     - mirror to the first-stage output n1
     - 16/3
   * - M16
     - pfet
     - 12/6
     - m = 6
     - second stage
     - 6 x 16/3
   * - M13
     - nfet
     - 16/8
     - m = 6
     - second-stage sink
     - 6 x 8/3
   * - MB
     - nfet
     - 16/8
     - 1
     - bias diode on IBIAS
     - 8/3
   * - MRF
     - nfet
     - 16/8
     - 1
     - mirror of IBIAS into MP
     - not in the reference
   * - MP
     - pfet
     - 16/8
     - 1
     - diode on pf, gate of MF and MS
     - not in the reference
   * - MF
     - pfet
     - 16/8
     - m = 5
     - feed of vs
     - not in the reference
   * - MS
     - pfet
     - 40/1
     - 1
     - shunt follower from vs to VSS, own n-well on vs
     - not in the reference
   * - Cc1 to Cc6
     - MIM
     - 15.62/15.62
     - 6
     - Cc = 3 pF, top plate on n1
     - 6 pF

The pair's length is a quarter of its width, so that its diodes leave the sinks M3, M4 above 4 UT at ss with the sources on vs. M7, M8 are one finger of the pair's size, so m2 stays at 0.5 by finger count. M16 is 12/6 so that M15 keeps 4 UT at tt 85 C, and the lower devices are 6/4.5, where 8/6 cost 6 degrees of phase margin at tt. Cc is 3 pF where the two-stage estimate asks 1.2 pF to 1.9 pF (``make sizing``, 2026-12-25).

DC path
~~~~~~~

The source-to-well junction of each pair device is forward biased by its source voltage less the bulk level, and the kit's pfet junction current follows the source sidewall that does not face a gate. That current flows out of the bulk through the three R_MOS, so it lifts the bulk and, through the junction's own conductance I/(1.36 UT) against the R_MOS conductance, pulls the DC divider gain below 1/3. The first schematic (sources on VDD, cell ``bdpair_p_n3_d4x6``, R_MOS two 0.42/4 pairs) had a DC divider gain of 0.09 to 0.3, a W offset sigma of 99 mV at tt and 125 mV at tt 85 C, and samples held at VSS. The present first stage cuts the junction current in three ways:

.. list-table::
   :header-rows: 1

   * - measure
     - effect
   * - sources of the pair and of M7, M8 on vs, 4.8 to 5.7 UT below VDD
     - forward bias about 0.13 V lower, junction current about 25 times lower at every temperature, since the distance tracks UT
   * - shared sources (``shared 1``): every source strip between two gates
     - source sidewall off the gate edges 1.6 um instead of 19.2 um on each bulk, about ten times less junction current
   * - R_MOS of two 0.42/2.8 pairs, 5.00 GOhm at tt 85 C against the 4.5 GOhm load rule
     - 187 GOhm at tt instead of 292 GOhm, so the junction weighs less against the R_MOS

The junction current into one bulk with W at VCM is 0.04 pA at tt and 7.1 pA at tt 85 C, the pair and M7 together (``pull`` bench), against about 3 pA and 460 pA for the first schematic.

Three attempts were run through the op, track, offset, offset_peak, pull and linearity benches at the five corners (``signoff sim`` on hand netlists of each, with copies of the present decks, 2026-12-25). Each attempt changes only its own part against the first schematic. The table gives the worst value over the corners and where it lies, with the present design beside them.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - (a) rail vs, 4/6 pair
     - (b) tail, 4/6 pair
     - (c) shared sources, R_MOS 0.42/2.8, sources on VDD
     - present: (a) with (c), 12/3 pair
   * - supply current (120 nA)
     - 70.7 (tt 85 C)
     - 62.7 (tt 85 C)
     - 58.3 (tt 85 C)
     - 71.6 (tt 85 C)
   * - least slack (4 UT)
     - 1.84, M3 (ss); 2.01 at tt -20 C
     - 2.69, tail MF (tt 85 C); M3 3.58 at ss
     - 3.69, M15 (tt 85 C)
     - 4.33, M3 (ss)
   * - VDD - vs (UT)
     - 4.55 to 5.41
     - 2.69 to 3.33
     - 0
     - 4.80 to 5.65
   * - DC tracking, decided readings (1 %)
     - 0.88 (tt 85 C); undecided held steps at tt, ss, tt -20 C
     - 7.1 (ss); 1.76 at tt 85 C
     - 7.2 (ss); 2.76 at tt 85 C
     - 2.7 (tt -20 C, operating point); 0.60 at tt 85 C
   * - tracking at 10 Hz (1 %)
     - 0.99 (tt 85 C)
     - 1.82 (tt 85 C)
     - 2.84 (tt 85 C)
     - 0.94 (tt 85 C)
   * - W offset sigma, tt / tt 85 C (20 mV)
     - 19.6 / 27.4
     - 25.7 / 45.3
     - 29.1 / 73.4
     - 13.9 / 19.0
   * - offset peak, tt / tt 85 C (75 mV)
     - 51.8 / 64.2
     - 60.7 / 101.3, 5 samples beyond
     - 69.4 / 236.3, 7 samples beyond
     - 39.9 / 42.1
   * - pull, tt / tt 85 C (14 mV)
     - 22.8 / 16.1
     - 15.1 / 8.8
     - 12.2 / 6.9
     - 26.0 / 19.3
   * - follower THD (0.5 %)
     - 0.22 (tt 85 C)
     - 0.43 (tt 85 C)
     - 0.83 (tt 85 C)
     - 0.23 (tt 85 C)

(a) holds vs at a set distance below VDD. MS follows the diode node pf of MP, and both are pfets at VSB = 0, so their thresholds cancel and only n UT ln of their current densities remains (a first probe with the follower's gate at VSS let vs move from 0.30 V to 0.47 V). The feed MF keeps 4.5 UT or more. It falls short at the pair: the 4/6 diodes need 0.33 V of VSG at ss, which leaves the sinks M3, M4 at 1.8 UT there and 2.0 UT at tt -20 C, and the offset sigma at tt 85 C is still 27 mV.

(b) feeds the sources from a tail of 3.5 x IBIAS and drops the follower. The first stage's current is fixed by its sinks and mirrors, so a tail current source and the sinks cannot both saturate. A tail of 3 x IBIAS starves the sinks (M3 at 1.7 UT at ss, vs down to 0.24 V at tt 85 C), 4 x IBIAS sits at 1.6 UT with vs 20 mV below VDD, and 3.5 x IBIAS keeps the tail at 2.7 to 3.3 UT with vs 80 mV below VDD. The junction then is cut by only about a factor of 10, and every offset and pull row misses hot.

(c) alone leaves the sources on VDD. Its junction current per bulk is ten times lower than the first schematic's (31.6 pA at tt 85 C with M7), but that still gives a DC divider gain of 0.10 at tt 85 C, and 7 of 80 samples sit beyond 75 mV.

The present design takes the rail of (a), the shared sources and R_MOS of (c), and a wider and shorter pair (12/3) whose diodes need about 50 mV less VSG, so that the sinks keep 4.3 UT at ss. Its area is 13,498 um2 against 16,023 um2 for the first pair cell, and it is DRC and LVS clean (``signoff run signoff/primitives.toml``, 2026-12-25).

Bias points
~~~~~~~~~~~

Every DDTA, DDTA4 included, runs its MI-DDA at IBIAS 5 nA. The plan biased DDTA4's MI-DDA faster so that the loop through node Z would be stable, and the MI-DDA keeps a faster bias point (``ibias_fast``, 30 nA) with its own phase margin row. That loop no longer passes through the MI-DDA (see DDTA variants), so the faster bias is not used. ``make sizing`` still predicts the follower at 30 nA against the Z loop's crossover and lists the miss at 0.45 V (``tests:predictions-fast-bias``).

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/ddta.toml`` holds the rows below against ``build/xschem/midda.spice``, because the cell has no layout yet. The figures are from ``signoff run signoff/ddta.toml`` of 2026-12-25 (SIGNOFF OPEN), worst value per corner. Where a bench prints a figure for two solver settings (gmin 1e-15 and 1e-18) and two starting points (the operating point and a transient held from it until the last quarter drifts by less than 0.1 mV), the range is given and the row is judged at its worst end.

The DC benches run with abstol 1e-18 A, below the current of about 5e-18 A that 0.1 mV drives through one R_MOS at tt -20 C, and vntol 1e-8 V. reltol is 1e-5, and 1e-4 for the operating points of the offset, peak and pull benches and of the primitives' divider, because at 1e-6 ngspice finds no operating point at ss and tt -20 C on any circuit tried, and at 1e-5 none for tt sample 16. Where both converge, W moves by less than 0.03 mV. A figure from a held transient counts only where a second run of the same length, with a maximum step five times smaller, reads it within a tenth of the row's limit: 12 nA of supply current, 0.4 UT of slack, 0.1 percentage points of DC tracking, 7.5 mV of offset peak, 1.4 mV of pull, 0.05 points of THD, and for the linear range a tenth of each point's 1 % band and 15 mV of span. Otherwise the bench prints ``undecided:`` with both readings and a value that fails the row, as it does for a step that never settles. The track bench reads a held step as the mean of its last quarter and integrates with gear.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - supply current (nA)
     - 120 at most
     - 68.5
     - 67.1
     - 69.9
     - 65.9
     - 71.6
   * - least saturation slack (UT)
     - 4 at least
     - 5.06
     - 4.33
     - 5.31
     - 4.47
     - 4.80
   * - vs (mV), VDD - vs (UT)
     - printed
     - 369, 5.06
     - 375, 4.83
     - 363, 5.31
     - 377, 5.65
     - 352, 4.80
   * - bulk level above VCM (mV)
     - printed
     - 2.4 to 2.5
     - 28.3 to 28.6
     - 0.13
     - 0.35 to 1.3
     - 12.0
   * - DC tracking error (%)
     - 1 at most
     - 0.16 to 0.28, held undecided
     - 0.19 to 2.4, held undecided
     - 0.19 to 0.21
     - 0.52 to 2.7, held undecided
     - 0.59 to 0.60
   * - tracking error at 10 Hz (%)
     - 1 at most
     - 0.46
     - 0.48
     - 0.43
     - 0.48
     - 0.94
   * - linear range (mV)
     - 150 at least
     - 125, held undecided
     - no value
     - 150
     - no value
     - 75
   * - phase margin at 5 nA (deg)
     - 45 at least
     - 50.4
     - 53.1
     - 51.7
     - 55.6
     - 59.7
   * - phase margin at 30 nA (deg)
     - 45 at least
     - 59.2
     - 77.0
     - 55.8
     - 84.8
     - 52.8
   * - input noise, 1 Hz to 200 Hz (uV rms)
     - 168 at most (stretch)
     - 115
     - 113
     - 164
     - 101
     - 214
   * - W offset, sigma of 40 samples (mV)
     - 20 at most
     - 13.9
     -
     -
     -
     - 19.0
   * - largest distance of W from VCM, 40 samples, both starts (mV)
     - 75 at most
     - 39.9
     -
     -
     -
     - 42.1
   * - pull of W on its bulk (mV)
     - 14 at least
     - 26.0
     -
     -
     -
     - 19.3
   * - follower THD of W, 150 mVpp at 10 Hz (%)
     - 0.5 at most
     - 0.010
     - 0.007
     - 0.082
     - 0.005
     - 0.23

"held undecided" means that the held steps read differently at the two time steps (at tt 0.18 % against 0.33 %), so the bench prints 100 % for them. The linear range has no value at ss and tt -20 C because no operating point is found at some steps of the stair there. m1 and m2 from the schematic's operating point are 0.40 to 0.48 and 0.35 to 0.48 over the corners and both supplies (``make sizing``, see Sizing).

Misses
~~~~~~

Supply current, slack, 10 Hz tracking, both phase margins, the W offset, the offset peak, the pull and the linearity are met at every corner they are held at. DC tracking and linear range miss, and stand in ``signoff/pending`` as ``ddta:spec:ROW/schematic`` with their best figures.

The DC tracking error from the operating points is 0.2 % to 0.6 % at tt, ff and tt 85 C, where 1/(1 + A beta) is about 0.02 %. The rest is the difference of the two sides' DC divider gains (0.3077 against 0.3072 at tt), which the R_MOS sets, because each R_MOS works at the small bulk rise and its conductance follows the voltage across it. At ss and tt -20 C the R_MOS are in the teraohm range (4.4 TOhm at ss), the DC state hangs on femtoamperes, and the two solver settings and the held steps disagree by up to 2.5 points. The held steps at tt disagree by 0.15 points between the two time steps, more than the rule allows, so they fail as undecided. A DC figure resolved to 0.1 % of a 20 mV step needs the held state settled to about 20 uV, well below the hold's 0.1 mV drift test, and that is the next lever for the bench.

The noise stretch row misses at tt 85 C (214 uV against 168 uV).

Crossings
~~~~~~~~~

The op, track and linearity benches were run once outside CI on a copy of the configuration with two more corners (``signoff sim`` with ``--corner ss_cold`` and ``--corner ff_hot_low``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - point
     - result
   * - ss, -20 C, 0.5 V
     - no operating point at reltol 1e-5; at 1e-4 and gmin 1e-15 the supply current is 58.5 nA, vs 384 mV, and M12 keeps 1.1 UT, M3, M4 and MRF 1.3 to 1.4 UT, so the first stage has run out of headroom
   * - ff, 85 C, 0.45 V
     - 76.9 nA; DC and 10 Hz tracking errors of 1.30 % and 1.42 %, THD 0.21 %; M15 at 2.7 UT

Both are listed in ``signoff/pending`` (``tests:crossing_midda``), with no mend. The first schematic gave 35 % tracking error at ff 85 C 0.45 V.

MO-TA
-----

The MO-TA is the bulk-driven Krummenacher and Joehl transconductor of the reference, Section 2. The pair M1, M2 takes the input on the bulk of M1 and VCM on the bulk of M2, both gates on vb. M11 and M12 join the two sources in triode, with their bulks on the same inputs, and k = (W/L)11/(W/L)1 = 0.5 (equation 7). The tails MT1 and MT2 feed each source with ISET, and the pair's drains d1 and d2 sit on simple NMOS diodes. The current difference reaches the outputs through self-cascode copies: MC1, MC2 copy d1, d2 into the PMOS self-cascode diodes gp1, gp2, and MQ1, MQ2 copy those into the NMOS self-cascode diodes gn1, gn2. A + output is a PMOS pair on gp2 over an NMOS pair on gn1, a - output the PMOS pair on gp1 over the NMOS pair on gn2, so each output sources +gm Vw or -gm Vw. Only the gates that the variant's outputs use are built.

The sources of the pair sit about 5 UT below VDD, on the level of the rail ts. MT0 mirrors ISET into a PMOS diode tg, MF (two tails) feeds ts and the follower MS, whose gate is on tg, takes what the replica MR does not. ts is then n UT ln of the density ratio of MS and MT0 below VDD, with the thresholds cancelling, and MR, a copy of M1 with its bulk on VCM, sets vb so that a pair device at ISET has its source at ts. The stack from VDD to VSS is a tail at 5 UT, a pair device at 5 UT or more and a simple NMOS diode of about 0.25 V, so the drains sit on simple diodes rather than on self-cascodes, whose VGS is 0.3 V to 0.36 V at tt -20 C.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 0.5 V rail and ground
   * - VCM
     - input
     - bulk of M2, M12 and MR
   * - IN
     - input
     - bulk of M1 and M11, W of the DDTA (YP1 for DDTA4)
   * - OP1, ON1, ON2
     - output
     - transconductor outputs, as the variant lists them
   * - ISET
     - input
     - setting current, sunk into the diode MN0

Devices
~~~~~~~

Sizes are the total width over the length. A self-cascode is a top device over a bottom device on the same gate, the bottom in triode by design. ``design/table.tcl`` holds the sizes, and ``xschem/ddta.tcl`` draws every MO-TA from them.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - role
     - reference (Table 2)
   * - M1, M2
     - pfet
     - 30/1, 2 fingers
     - bulk-driven pair
     - 2 x 15/1
   * - M11, M12
     - pfet
     - 15/1
     - degeneration in triode
     - 15/1
   * - MR
     - pfet
     - 30/1, 2 fingers
     - replica of M1 on ts, sets vb
     - not in the reference (VB1 is external)
   * - MT0, MT1, MT2, MF
     - pfet
     - 16/4 (MF with m = 2)
     - tail mirror, tails, feed of ts
     - 2 x 15/1 over 15/1 (M13)
   * - MS
     - pfet
     - 64/1
     - follower from ts to VSS, own n-well on ts
     - not in the reference
   * - MN0, MN1, MN2
     - nfet
     - 16/8
     - ISET diode and its copies into tg and vb
     - not in the reference
   * - MD1, MD2, MC1, MC2
     - nfet
     - 32/1
     - diodes on d1, d2 and their copies into gp1, gp2
     - 2 x 10/1 over 10/1 (M3 to M6)
   * - PMOS self-cascodes (MPD, MQ, the PMOS of each output)
     - pfet
     - 32/2, 2 fingers, over 16/8
     - diodes gp1, gp2, copies into gn1, gn2, output sources
     - 2 x 15/1 over 15/1 (M7 to M10, M17 to M19)
   * - NMOS self-cascodes (MND, the NMOS of each output)
     - nfet
     - 16/2, 2 fingers, over 6/8
     - diodes gn1, gn2, output sinks
     - 2 x 10/1 over 10/1 (M14 to M16)

The reference's mirrors of L = 1 um would give each output about 4.4 nS (design review, finding 2). The bottom devices here are 8 um long, and the tops two fingers of 2 um. The NMOS bottom is 6/8 so that MQ keeps 4 UT at tt -20 C above the VGS of gn, and the PMOS bottom 16/8 so that MC keeps 4 UT below the VSG of gp. The tops are two fingers to halve their drain junction on the outputs, which load node Z.

DDTA variants
-------------

Each DDTA is the MI-DDA driving a MO-TA, with the pins of the plan's pin table. ``xschem/ddta.tcl`` writes the MO-TA and the DDTA of every variant of ``design/table.tcl`` (``xschem/mota1.sch`` to ``mota4.sch``, ``ddta1.sch`` to ``ddta4.sch`` and their symbols), and ``tests/ddta_generator.test`` fails when the committed files differ from what it writes. The output pins are named in list order, the k-th + as OPk and the k-th - as ONk.

.. list-table::
   :header-rows: 1

   * - cell
     - outputs
     - MO-TA input
     - output pair width
     - used as
   * - ``ddta1``
     - OP1
     - W
     - 1.029 (gm1/gm3 trim)
     - DDTA1, OP1 to X
   * - ``ddta2``
     - OP1
     - W
     - 1
     - DDTA2, OP1 to Y
   * - ``ddta3``
     - ON1, ON2, OP1
     - W
     - 1
     - DDTA3, ON1 to X, ON2 to Y, OP1 to Z
   * - ``ddta4``
     - ON1, OP1, ON2
     - YP1
     - 1
     - DDTA4, ON1 to Z, OP1 to Io1, ON2 to Io2

The pins of every cell are VDD, VSS, VCM, YP1, YP2, YN1, YN2, W, its outputs in the order above, ISET and IBIAS.

DDTA4's MO-TA reads YP1, which is node Z in the biquad, and not W. With the MO-TA on W the loop from Z through the MI-DDA and ON1 back to Z has no phase margin at ISET sqrt(10) with 10 pF on W, at IBIAS 5 nA, 30 nA or 100 nA, and a closed-loop transient at tt swings Z between the rails (design review, finding 23). In the biquad YP2, YN1 and YN2 of DDTA4 are at VCM, so Vw is Z within the MI-DDA's tracking error and Io1 = -Io2 = gm3 Vo2 still holds, while the MI-DDA only drives VO1. The loop through Z is then the MO-TA alone into the capacitance of node Z.

Results of the variants on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/ddta.toml`` holds each variant as a cell with ``layout = ""``, so each row is judged on ``build/xschem/ddtaN.spice``. ISET is the 6.0007 nA of ``make sizing`` and IBIAS 5 nA, both counted in the supply current. The op bench follows the MI-DDA's DC rules (two gmin settings, the operating point and a held transient, the two-step rule), with reltol 1e-4 because with the MO-TA on W no operating point converges at 1e-5 at ss and tt -20 C. The gm bench reads the output conductance by AC at the design ISET, with each other output held at VCM, and gm from 2 mV steps on YP1 in one transient that moves ISET to ISET/sqrt(10) and ISET sqrt(10), since an operating point solved afresh away from the design ISET fails at tt -20 C. The Z-loop bench opens the loop at Z: it drives YP1 with ON1 held and drives ON1 with YP1 held, and the loop gain is minus the current that ON1 drives into Z over the admittance of YP1 and ON1 together, whose imaginary part gives the capacitance of Z. The step bench closes the loop and steps a current into Z of 0.75 nA, about 10 mV on 1/gm4.

The figures are from ``signoff run signoff/ddta.toml`` of 2026-12-25 (SIGNOFF OPEN), worst value per corner over the four variants unless a cell is named.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - supply current, DDTA1 and DDTA2 (nA)
     - 200 at most
     - 126.4
     - 121.9
     - 131.2
     - 118.7
     - 135.8
   * - supply current, DDTA3 and DDTA4 (nA)
     - 200 at most
     - 143.4
     - 137.4
     - 149.8
     - 133.0
     - 155.9
   * - least saturation slack (UT)
     - 4 at least
     - 4.99
     - 4.33
     - 5.13
     - 4.47
     - 4.57
   * - gm span
     - 9 at least
     - 7.72
     - 6.83
     - 7.71
     - 6.02
     - 7.74
   * - largest output conductance (nS)
     - 0.5 at most
     - 0.384
     - 0.362
     - 0.407
     - 0.379
     - 0.401
   * - Z loop phase margin, DDTA4 (deg)
     - 45 at least
     - 55.3
     - 59.4
     - 54.6
     - 62.6
     - 54.5
   * - capacitance of Z, DDTA4 (pF)
     - 0.67 at most
     - 0.538
     - 0.545
     - 0.531
     - 0.539
     - 0.540
   * - overshoot of Z after the step, DDTA4 (%)
     - 25 at most
     - 19.3
     - 13.1
     - 20.6
     - 8.8
     - 21.5

The least slack is M3 of the MI-DDA at ss (4.33 UT), as for the MI-DDA alone, and the MO-TA's least is MF, the feed of ts, at tt, ff and tt 85 C (4.57 UT at tt 85 C) and the copy MQ into gn at ss and tt -20 C (4.47 UT at tt -20 C). The Z loop crosses over at 14.7 kHz (tt -20 C) to 20.7 kHz (ff). The step moves Z by 9.5 mV to 13.8 mV, and its deviation crosses zero once at tt -20 C and twice elsewhere (``ring_count``), with W following Z as a follower. The output conductance of DDTA1 is the largest because its output pairs are 1.029 times wider.

Misses of the variants
~~~~~~~~~~~~~~~~~~~~~~

The gm span misses at every corner and stands in ``signoff/pending`` as ``ddta:spec:gm_span_ddtaN/schematic``. gm over ISET falls as ISET rises: gmb/ID of the input device falls from 8.6 /V to 7.4 /V over the sweep, because its gate moves with the current and its slope factor with it, and the tail and sink mirrors lose 4 % to 5 % at ISET sqrt(10). Widening the tails (4/8 to 16/4) and sinks (4/4 to 16/8) took the span at tt from 7.22 to 7.70, and a pair twice as wide to 7.84, but that pair put 0.67 pF to 0.69 pF on node Z through its bulk, so it was not kept. At tt -20 C and ss the pair's drain and the copy into gn also lose headroom at ISET sqrt(10). The biquad's tuning_span row asks for 5, which the span meets with margin. Equation (8) with the input device's own eta and n overestimates gm by 1.02 to 1.47 at 0.5 V (``tests:predictions-eq8``, see Sizing).

Crossings of the variants
~~~~~~~~~~~~~~~~~~~~~~~~~

The op and gm benches of the four variants were run once outside CI on a copy of the configuration with two more corners (``signoff sim`` with ``--corner ss_cold`` and ``--corner ff_hot_low``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - point
     - result
   * - ss, -20 C, 0.5 V
     - no operating point in the op bench for any variant at reltol 1e-4, and none in the gm bench for DDTA1 and DDTA2; DDTA3 and DDTA4 read a gm of 12.3 nS at ISET, 7.9 nS at ISET/sqrt(10) and 8.4 nS at ISET sqrt(10), so the MO-TA has no headroom left above ISET there (span 1.05), and 0.28 nS of output conductance
   * - ff, 85 C, 0.45 V
     - supply current 151 nA (DDTA1, DDTA2) and 175 nA (DDTA3, DDTA4), least slack 2.7 UT (M15 of the MI-DDA, as for the MI-DDA alone), output conductance 0.58 nS to 0.60 nS, gm 30.2 nS to 31.2 nS at ISET and a span of 5.06

Neither point is mended. Both are listed in ``signoff/pending`` (``tests:crossing_ddta``).

Tests
~~~~~

``tests/ddta.test`` holds the benches' own arithmetic (``benches/ddta.tcl``) and known answers of every deck on an ideal stand-in (``tests/cases/ddta/``), and checks on the schematic at tt: the 10 Hz tracking error against 1/(1 + A beta) from the printed gains, the DC error against the printed steps, the phase margin against the one implied by the step's overshoot within 5 degrees at both biases, and the sigma of the 40 offsets computed apart. Missing, garbled and duplicated figures fail with an error.

``tests/two_step.test`` holds the hold and the two-step rule (``benches/hold.inc``, ``benches/decide.inc``) to given readings just inside and just past a tenth of each limit, and to RC stand-ins that settle, that keep drifting and that freeze at a level set by the time step.

``tests/peak_pull.test`` holds the offset_peak and pull benches: the larger of the two starts in both orders, a sample at a rail, figures just past each limit, the undecided case, and the pull on the schematic with 4.5 GOhm in place of each R_MOS against 50 mV less R/3 times the change of the printed junction current (within 5 %, and within 0.1 % with the sources on VDD). ``tests/linearity.test`` holds the THD reader: an ideal follower reads below 0.01 %, a planted cubic term its hand-computed HD3 (1.088 %) within 10 %, and missing, garbled and uneven data fail. Failing cases that stay in are listed as ``tests:`` rows of ``signoff/pending``.

``tests/mota.test`` holds the MO-TA to hand checks on its schematic at tt: the gm of OP1 against equation (8) with the input device's measured eta and n and ISET (ratio 0.83, held within 0.6 to 1.6, so a factor of 2 fails), the signs of OP1 and ON1, and the conductance of OP1 of two variants by AC against the slope of a DC sweep of that output over VCM +/- 10 mV (0.412 nS against 0.413 nS, held within 20 %). Made-up pairs a factor of 2 apart or of opposite sense fail, as do missing, garbled and duplicated figures. ``tests/ddta_generator.test`` holds the generator: the pin names of each output list, an unknown sign, an empty list or an input other than W and YP1 fail, each variant's device count and output pins match its netlist, and the committed schematics and symbols are what the generator writes. ``tests/variants.test`` holds every DDTA deck's ISET to the tt prediction of ``design/predictions.csv``.
