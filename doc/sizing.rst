Sizing
======

``design/sizing.tcl`` turns the design table ``design/table.tcl`` into the setting current, the two trims of the biquad and a prediction of f0, Q, LP DC gain and the MI-DDA's loop gain at every corner of the locked limits and at 0.45 V. Each deck includes ``build/xschem/ddta2.spice``, which ``make netlists`` writes from the DDTA variants. It holds the MI-DDA ``midda``, simulated whole in its unity-gain connection, and the MO-TA cell ``mota2`` with its one output OP1, simulated on its own. Every device figure comes from ngspice operating points of the kit's models, not from the reference's process. The biquad benches read ``design/predictions.csv`` for the ``f0_prediction`` row. The file is generated and committed beside its generator.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``make sizing``
     - writes the netlists of the MI-DDA and the four DDTA variants if they are out of date, runs the script and writes ``design/predictions.csv``, with one ngspice run folder per point under ``build/run/sizing``
   * - ``make check-design``
     - the same netlist step, then both design scripts into ``build/run/check_design``, and fails when the committed files differ from what they write today (part of ``make test``)

The script stops before any simulation when the netlist does not hold exactly the MI-DDA devices of the table, or when its MO-TA cell differs from the table (see MI-DDA and MO-TA).

Equations
---------

The equations are those of "0.5-V 281-nW Versatile Mixed-Mode Filter Using Multiple-Input/Output Differential Difference Transconductance Amplifiers", Sections 2 and 3. Each is one proc, and each is held to a hand calculation in ``tests/sizing.test``.

.. list-table::
   :header-rows: 1

   * - quantity
     - reference
     - proc
     - hand check
   * - divider gain beta_i = C_Bi / sum C_B
     - equation (3)
     - ``sizing::beta``
     - three equal units give 1/3
   * - MI-DDA open-loop gain, including beta
     - equation (4)
     - ``sizing::dda_gain``
     - 2666.7 at beta 1/3, gmb1 40 nS, m1 = m2 = 0.5
   * - first-stage transconductance Gm1 = 2 gmb1/((1 - m1)(1 - m2))
     - equation (4)
     - ``sizing::stage_gm``
     - 200 nS from 25 nS at m1 = m2 = 0.5
   * - PPF ratios m1, m2
     - equations (5), (6)
     - ``sizing::ppf_lower``, ``sizing::ppf_upper``
     - 0.36036 and 0.36364 from the figures of a run in which every device has its own gds
   * - least Cc
     - two-stage estimate
     - ``sizing::cc_min``
     - 1.905 pF at beta 1/3, Gm1 200 nS, 10 pF, gm16 700 nS
   * - follower bandwidth at the fast bias over the Z loop's crossover gm4/(2π C_Z)
     - Z loop rule
     - ``sizing::fast_ratio``, ``sizing::check_fast``
     - 1.894 from 36 kHz, gm4 80 nS and C_Z 0.67 pF
   * - MO-TA degeneration ratio k = (W/L)11/(W/L)1
     - equation (7)
     - ``sizing::ta_k``
     - 0.5 from 15/1 over 30/1, widths totalled over the fingers
   * - MO-TA gm = eta 4k/(4k + 1) ISET/(n UT)
     - equation (8)
     - ``sizing::ta_gm``
     - 24.78 nS at eta 0.25, k 0.5, 5 nA, n 1.3, 27 C
   * - omega0, Q
     - equations (17), (18)
     - ``sizing::omega0``, ``sizing::quality``
     - 198.9 Hz from 20 pF, 20 pF and 25 nS
   * - tracking Aβ/(1 + Aβ)
     - equation (19)
     - ``sizing::tracking``
     - 0.99 at a loop gain of 99

Equations (5) and (6) are taken at the node where each cross-coupled pair acts in the schematic. M9 and M10 act at the lower diode nodes (da, db) and M7 and M8 at the upper diode nodes (ka, kb):

  m1 = gm9 / (gm5 + gds5 + gds1 + gds9) at da

  m2 = gm7 / (gm2 + gds2 + gds3 + gds7) at ka

gm2 and gds2 are those of the diode fingers of side A and gds1 that of its output fingers. The reference's gds subscripts do not follow these nodes in the text copy of the paper (it puts gds2, gds3,4 and gds7,8 under m1 and gds1, gds5,6 and gds9,10 under m2), so the mapping above is used instead. A gds taken from the wrong device moves the fifth digit of the hand check (test ``ppf-nodes``).

m1 or m2 of 1 or more, a capacitance that is not positive, a negative loss and a limits file without a tt corner stop the script with an error.

The losses gX and gY at X and Y and the tracking alpha of each DDTA enter the filter's low-pass as

  LP(s) = alpha1 alpha2 alpha3 gm1 gm2 / (s\ :sup:`2` C1 C2 + s (C1 (gY + alpha3 gm3) + C2 gX) + alpha2 alpha3 gm2 gm3 + gX (gY + alpha3 gm3))

which gives the plan's LP DC gain gm1 gm2/(gm2 gm3 + gX (gm3 + gY)) for alpha = 1. f0 is the natural frequency and Q is the gain at f0 over the DC gain, as the ac bench reads them. X carries DDTA1's OP1, DDTA3's ON1 and the divider input of DDTA2, and Y carries DDTA2's OP1, DDTA3's ON2 and the divider input of DDTA3. Each divider input also adds its series capacitance (0.35 pF) to C1 or C2. The in-band alpha takes equation (4) with beta at 200 Hz and the DC alpha takes it with the DC divider gain. The loss model is held to an ngspice run of four ideal DDTAs with the same losses (test ``loss-model-simulated``, f0 at -90 degrees within 0.05 degrees, Q and DC gain within 0.1 %).

Design table
------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - f0, Q
     - 200 Hz, 1
   * - C1 (C2 before trim)
     - 20 pF
   * - C_Z, the node Z capacitance that the fast bias is held against
     - 0.67 pF
   * - divider of each input device
     - three 0.5 pF MIM units (15.62 um), one R_MOS of two pfet pairs 0.42/2.8 per input
   * - MI-DDA
     - the device table below, IBIAS 5 nA, Cc 3 pF, 10 pF on W
   * - fast bias of the MI-DDA (``ibias_fast``)
     - 30 nA, 6 x IBIAS, not used by DDTA4 (see Cc and fast bias)
   * - MO-TA input pair and degeneration
     - pfet 30/1 in two fingers and 15/1 (k = 0.5)
   * - MO-TA output OP1
     - pfet 32/2 in two fingers over 16/8 and nfet 16/2 in two fingers over 6/8 self-cascodes, held at VCM
   * - DDTA1 output width (``variants ddta1 trim``)
     - 1.029 x, within 1 % of gm1/gm3

MI-DDA
------

The ``dda`` section of the table lists every instance of ``.subckt midda`` and the fingers of the pair inside ``xpair``. The script reads the netlist, joins continuation lines, follows ``xpair`` into ``bdpair_p_n3_d12x3_sh`` and holds each instance to its type, W, L, nf, m and nets. A device that is missing, differs or is not in the table stops the script with its name, the first in table order (tests ``netlist-*``). The pair's own R_MOS devices and C_B units are held to the divider section by size and count (24 and 6), a ``mult`` must equal ``m``, and the Cc units must add up to the table's Cc.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - W/L, m
     - role
     - d g s b
     - reference (Table 2)
   * - XPAIR XMA0, XMA1
     - pfet
     - 12/3 each
     - M1A, output fingers of side A
     - da kb vs bulk_n
     - 16/3
   * - XPAIR XMA2, XMA3
     - pfet
     - 12/3 each
     - M2A, diode fingers of side A
     - ka ka vs bulk_n
     - 16/3
   * - XPAIR XMB0, XMB1
     - pfet
     - 12/3 each
     - M1B
     - db ka vs bulk_p
     - 16/3
   * - XPAIR XMB2, XMB3
     - pfet
     - 12/3 each
     - M2B
     - kb kb vs bulk_p
     - 16/3
   * - XM7, XM8
     - pfet
     - 12/3
     - upper cross-coupled pair
     - ka kb vs bulk_n, kb ka vs bulk_p
     - 8/3
   * - XM3, XM4
     - nfet
     - 16/8
     - sinks of ka, kb
     - ka (kb) IBIAS VSS VSS
     - 8/3
   * - XM5, XM6
     - nfet
     - 6/4.5, m = 2
     - lower diodes
     - da da VSS VSS, db db VSS VSS
     - 8/3
   * - XM9, XM10
     - nfet
     - 6/4.5
     - lower cross-coupled pair
     - da db VSS VSS, db da VSS VSS
     - 4/3
   * - XM11, XM12
     - nfet
     - 6/4.5, m = 2
     - mirrors of M6 and M5
     - n2 db VSS VSS, n1 da VSS VSS
     - 8/3
   * - XM14, XM15
     - pfet
     - 16/8
     - output mirror
     - n2 n2 VDD VDD, n1 n2 VDD VDD
     - 16/3
   * - XM16
     - pfet
     - 12/6, m = 6
     - second stage
     - W n1 VDD VDD
     - 6 x 16/3
   * - XM13
     - nfet
     - 16/8, m = 6
     - second-stage sink
     - W IBIAS VSS VSS
     - 6 x 8/3
   * - XMB
     - nfet
     - 16/8
     - IBIAS diode
     - IBIAS IBIAS VSS VSS
     - 8/3
   * - XMRF
     - nfet
     - 16/8
     - mirror of IBIAS into the rail's diode
     - pf IBIAS VSS VSS
     - not in the reference
   * - XMP
     - pfet
     - 16/8
     - diode of the rail, gate of MF and MS
     - pf pf VDD VDD
     - not in the reference
   * - XMF
     - pfet
     - 16/8, m = 5
     - feed of vs
     - vs pf VDD VDD
     - not in the reference
   * - XMS
     - pfet
     - 40/1
     - shunt follower of vs, own n-well
     - VSS pf vs vs
     - not in the reference
   * - XCc1 to XCc6
     - MIM 15.62 x 15.62
     - 0.5 pF each
     - Cc, 3 pF
     - n1 W
     - Cc = 6 pF

The pair is drawn at the reference's length and three quarters of its width, M7 and M8 at 1.5 times its width, and Cc at half its value. M3, M4, M13 and MB are drawn at twice the reference's width and a length of 8 um, and M14, M15 at its width and the same length. The ratios that set m1 and m2 (M9 to M5 and M7 to M2) are those of the reference, 1/2 each, and each C_B unit is the reference's 0.5 pF. The pair and M7, M8 take their sources from the rail vs of MRF, MP, MF and MS (see Source rail).

Each deck holds the MI-DDA with every Y input at VCM (YP1 through a source that steps and carries the AC signal), IBIAS drawn from the MI-DDA's own supply and 10 pF on W. W feeds the third input of side A inside the cell, so this is the unity-gain connection. From the first operating point the deck reads gm, gmbs, gds and id of each role by instance (for example ``@m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]`` and ``@m.xdut.xpair.xma0.msky130_fd_pr__pfet_01v8_lvt[gm]``), summed over the fingers of a role. ngspice reports an instance's figures with its m included (XM13 shows 30 nA at IBIAS 5 nA). The supply current counts IBIAS. The bulk levels of both sides and the DC level of W are read against VCM, and vs is read as it stands (``vs_mv``). The same operating point gives gm, gmbs, gds and id of MP, MF and MS, which enter no equation.

beta_dc is the move of bulk_p over a 10 mV step of YP1, from operating points at gmin 1e-15 and 1e-18, and the worse of the two is kept, together with the larger DC input load. beta at f0 and the input capacitance come from an AC run at 200 Hz. The same AC run gives the loop gain of the unity-gain connection as v(bulk_n)/(v(bulk_p) - v(bulk_n)), because bulk_n is driven by W alone, and an AC run at 10 uHz gives it at DC. These simulated loop gains are printed beside equation (4). The deck ends with the follower's bandwidth at IBIAS and at the fast bias (see Cc and fast bias).

MO-TA
-----

The MO-TA is ``mota2``, the cell of DDTA2 with its one + output OP1 (see MO-TA in ``doc/ddta.rst``). The script holds its ports to VDD, VSS, VCM, IN, OP1 and ISET in that order. It also holds the input devices XM1, XM2 and the degeneration XM11, XM12 to the type, W, L and nf of the table's ``input`` and ``degeneration`` rows (tests ``ta-netlist-*``). The other devices of the cell are drawn from the table by ``xschem/ddta.tcl`` and are not checked here. Device junctions are those of the netlist that xschem writes.

Each deck holds the cell on its own, with IN driven by a source at VCM that carries the AC signal, OP1 held at VCM by a second source and ISET drawn from VDD. Three AC runs at 1 Hz follow the MI-DDA's runs.

.. list-table::
   :header-rows: 1

   * - figure
     - AC run
     - read as
   * - gm
     - ac 1 on IN
     - real part of the current that OP1 delivers into its source
   * - gout
     - ac 1 on the OP1 source, IN at rest
     - real part of the current that the source drives into OP1, both self-cascodes of the one output together
   * - gm at ISET sqrt(10)
     - ac 1 on IN, ISET raised to ISET sqrt(10) and set back afterwards
     - as gm

OP1 is a + output, so a gm, fast gm or gout that is not positive stops the script (test ``ddta-ta-sign``). eta = gmb/gm and n = ID/(gm UT) come from the operating point of the input device XM1 of the cell (``@m.xta.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]``), 30/1 in two fingers. Equation (8) takes them with ISET and k = (15/1)/(30/1) = 0.5 from the table (tests ``eq8-k-*``). Test ``gm-dc-steps`` holds gm at ISET and at ISET sqrt(10) to operating points at IN 5 mV either side of VCM, and ``gout-dc-steps`` holds gout to the same steps on OP1, both within 5 % at tt and 6 nA.

The prediction gives every MO-TA output of the four variants this gm and gout, with DDTA1's output scaled by gm1/gm3.

Solver settings
---------------

Every deck runs with ``.options gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-5 itl1=20000 itl2=20000`` and ``optran 1 1 1 0 0 0`` in its control block. The optran line keeps gmin and source stepping but turns off the transient that ngspice otherwise runs when they fail and takes as the operating point. A point that does not converge prints an ngspice error and stops the script (test ``op-no-convergence``, with ``op-fallback`` showing the same deck taking a transient's end without these lines).

vntol is raised from ngspice's default of 1 uV, with which the operating point of an earlier sizing of the MI-DDA did not converge at ss and at tt -20 C, at either supply, with itl1 = 20000. A deck of that MI-DDA alone converged there at itl1 = 200000 but took up to two minutes. The current sizing has not been run at the default vntol. With vntol = 10 uV every point of the ``make sizing`` run converges. The bulk's own spread between the two gmin settings (up to 1.3 mV at ss and tt -20 C) is far above that tolerance.

Setting current and trims
-------------------------

ISET is searched at tt and 0.5 V. Each pass runs the deck, finds the trims, predicts f0 and scales ISET by 200 Hz over it, until f0 is within 0.01 %, for at most eight passes. The trims hold the design Q and 0 dB at that point. C2/C1 is the smaller root of Q\ :sup:`2` (gY + alpha3 gm3 + r gX)\ :sup:`2` = r b0, and gm1/gm3 is the inverse of the predicted DC gain, repeated four times because gX holds DDTA1's output.

.. list-table::
   :header-rows: 1

   * - result (``make sizing``, 2026-12-25)
     - value
   * - ISET
     - 6.0007 nA, reached in five passes from 4.5 nA
   * - MO-TA gm at tt
     - 26.356 nS, against 31.951 nS from equation (8)
   * - gm1/gm3, the output width factor of DDTA1
     - 1.0294, drawn as 1.029
   * - C2/C1
     - 1.0914, so C2 = 21.83 pF (44 units of 0.5 pF at the nearest)

ISET lies above the plan's 4 nA to 5 nA. The degenerated stage passes 4k/(4k + 1) = 2/3 of the input devices' gmb, and gm at OP1 is lower still. Equation (8) takes eta and n of XM1 at each point and overestimates the simulated gm by 1.02 to 1.47 times at 0.5 V and by 1.05 to 1.88 times at 0.45 V, most at tt -20 C (see Predictions). It lies within 15 % only at ff and tt 85 C. Test ``predictions-eq8`` therefore fails and stands as the listed miss ``tests:predictions-eq8`` in ``signoff/pending``. Equation (8) enters no prediction. ISET, the trims and every prediction use the simulated gm.

DDTA1's output pairs are drawn at ``variants ddta1 trim`` times the width of the other variants' (1.029 in ``design/table.tcl``, see DDTA variants in ``doc/ddta.rst``). The script prints that factor beside the computed gm1/gm3 and stops before it writes ``design/predictions.csv`` when the two differ by more than 1 % (tests ``trim-within``, ``trim-off``). In the run of 2026-12-25 the drawn factor lies 0.04 % below gm1/gm3.

MI-DDA at every point
---------------------

.. list-table:: MI-DDA from the schematic, ``build/run/sizing.log`` of ``make sizing``, 2026-12-25
   :header-rows: 1

   * - corner
     - VDD
     - m1
     - m2
     - Aβ in band, eq. (4)
     - Aβ at DC, eq. (4)
     - loop at f0, simulated
     - loop at DC, simulated
     - bulk_p, bulk_n mV
     - W mV
     - supply nA
   * - tt
     - 0.50
     - 0.477
     - 0.483
     - 72.5 dB
     - 74.7 dB
     - 21.0 dB
     - 70.4 dB
     - +2.5, +2.3
     - -0.4
     - 68.5
   * - ss
     - 0.50
     - 0.473
     - 0.482
     - 69.5 dB
     - 64.8 dB
     - 20.1 dB
     - 61.7 dB
     - +28.3, +28.1 (+28.5, +28.3 at gmin 1e-18)
     - -1.7
     - 67.1
   * - ff
     - 0.50
     - 0.479
     - 0.452
     - 71.5 dB
     - 74.3 dB
     - 21.1 dB
     - 71.2 dB
     - +0.1, -0.0
     - -0.4
     - 69.9
   * - tt -20 C
     - 0.50
     - 0.464
     - 0.480
     - 67.3 dB
     - 69.5 dB
     - 20.0 dB
     - 63.9 dB
     - +0.4, +0.2 (+1.2, +1.0 at gmin 1e-18)
     - -0.4
     - 65.9
   * - tt 85 C
     - 0.50
     - 0.479
     - 0.351
     - 68.4 dB
     - 67.9 dB
     - 19.0 dB
     - 64.0 dB
     - +12.0, +11.8
     - -1.0
     - 71.6
   * - tt
     - 0.45
     - 0.460
     - 0.482
     - 70.3 dB
     - 72.8 dB
     - 19.7 dB
     - 68.0 dB
     - +1.2, +1.0
     - -0.6
     - 67.7
   * - ss
     - 0.45
     - 0.444
     - 0.442
     - 58.9 dB
     - 55.7 dB
     - 17.2 dB
     - 49.7 dB
     - +18.4, +17.8 (+18.6, +18.1 at gmin 1e-18)
     - -3.5
     - 65.6
   * - ff
     - 0.45
     - 0.467
     - 0.458
     - 70.4 dB
     - 73.2 dB
     - 20.2 dB
     - 70.0 dB
     - +0.1, -0.1
     - -0.5
     - 69.2
   * - tt -20 C
     - 0.45
     - 0.400
     - 0.417
     - 52.3 dB
     - 54.8 dB
     - 14.7 dB
     - 45.0 dB
     - -0.2, -1.3 (+1.0, -0.0 at gmin 1e-18)
     - -3.3
     - 63.6
   * - tt 85 C
     - 0.45
     - 0.472
     - 0.366
     - 67.6 dB
     - 68.0 dB
     - 18.6 dB
     - 65.3 dB
     - +5.9, +5.6
     - -1.0
     - 70.9

m1 stays at 0.400 to 0.479 and m2 at 0.351 to 0.483, below the 0.5 of the sizes. m1 is lowest at tt -20 C and 0.45 V, and m2 at tt 85 C (0.351 and 0.366) and at ss 0.45 V (0.442). The DC loop gain from equation (4) lies 2.7 dB to 9.8 dB above the simulated one, furthest at tt -20 C and 0.45 V. The simulated one stays above the 99 (40 dB) that 1 % tracking needs and is lowest there (45.0 dB).

The in-band Aβ of equation (4) is the DC gain times beta at f0, 52.3 dB to 72.5 dB. The simulated loop gain at 200 Hz is only 14.7 dB to 21.1 dB, because equation (4) leaves out the MI-DDA's poles and the first of them, set by Cc, lies far below f0. Both sides' bulk levels rise alike, from about 0 mV at ff and at tt -20 C to 28 mV at ss and 0.5 V, and W sits between -3.5 mV and -0.4 mV of VCM.

Source rail
-----------

MRF mirrors IBIAS into the diode MP, MF (m = 5) feeds vs from VDD, and MS takes from vs whatever the pair and M7, M8 do not draw. The gates of MF and MS are on MP's diode node, so vs lies below VDD by the difference of the VSG of MP and MS. The deck prints vs, the script prints it with VDD - vs in UT on each point's line, and ``design/predictions.csv`` carries both (``vs_mv``, ``vdd_vs_ut``).

.. list-table:: source rail, decks of ``make sizing``, 2026-12-25
   :header-rows: 1

   * - corner
     - VDD
     - vs mV
     - VDD - vs mV
     - VDD - vs UT
     - MP, MF, MS nA
   * - tt
     - 0.50
     - 369.2
     - 130.8
     - 5.06
     - 4.95, 24.20, 7.81
   * - ss
     - 0.50
     - 375.1
     - 124.9
     - 4.83
     - 4.83, 23.40, 7.66
   * - ff
     - 0.50
     - 362.6
     - 137.4
     - 5.31
     - 5.05, 24.94, 7.79
   * - tt -20 C
     - 0.50
     - 376.7
     - 123.3
     - 5.65
     - 4.73, 22.85, 7.61
   * - tt 85 C
     - 0.50
     - 351.8
     - 148.2
     - 4.80
     - 5.12, 25.48, 7.10
   * - tt
     - 0.45
     - 321.6
     - 128.4
     - 4.96
     - 4.90, 23.90, 7.99
   * - ss
     - 0.45
     - 328.6
     - 121.4
     - 4.69
     - 4.68, 22.64, 7.87
   * - ff
     - 0.45
     - 315.1
     - 134.9
     - 5.22
     - 5.01, 24.68, 8.00
   * - tt -20 C
     - 0.45
     - 331.4
     - 118.6
     - 5.44
     - 4.49, 21.62, 7.92
   * - tt 85 C
     - 0.45
     - 304.8
     - 145.2
     - 4.70
     - 5.08, 25.26, 7.35

VDD - vs stays within 4.7 UT to 5.7 UT, 119 mV to 148 mV, and follows the supply by less than 5 mV from 0.5 V to 0.45 V. In weak inversion the difference of the two VSG is n UT ln((I_MP/S_MP)/(I_MS/S_MS)). With the currents of the tt deck and n of MP from its gm and id (1.78) that gives 117 mV against the 131 mV of the deck. The rest comes from the different lengths of MP (8 um) and MS (1 um) and their different n (MS 1.52). Test ``rail-hand`` holds the deck to the hand value within 20 %.

Cc and fast bias
----------------

The loop's unity-gain frequency is β Gm1/Cc and the output pole is gm16/CL. A phase margin of about 60 degrees needs the output pole at twice the unity-gain frequency or more (63 degrees without the right-half-plane zero gm16/Cc, which lies ten times higher):

  Cc >= 2 β Gm1 CL / gm16

with β = 1/3 from equation (3), the largest divider gain, CL = 10 pF and Gm1 = 2 gmb1/((1 - m1)(1 - m2)) from the schematic's figures. The script computes it at every point at IBIAS and stops when the table's Cc is below it (tests ``cc-check-under``, ``cc-check-over``). The least Cc runs from 1.184 pF (tt -20 C, 0.45 V) to 1.949 pF (ff, 0.5 V) in the run of ``make sizing`` of 2026-12-25, so 3 pF holds at every point. The estimate leaves out the poles at the PPF nodes, which the longer devices lower, so Cc is set by the stability bench instead: 3 pF gave a phase margin of 56.3 degrees at worst at both bias points on the MI-DDA before the source rail (``signoff run signoff/ddta.toml``, 2026-12-25, see MIMO-DDTA).

The fast-bias rule treats the MI-DDA as a follower inside the loop through node Z, whose crossover is gm4/(2π C_Z). gm4 is the MO-TA gm at ISET sqrt(10), from the third AC run of ``mota2`` in the same deck (see MO-TA). The follower's -3 dB bandwidth f_fast at ``ibias_fast`` must reach 1.5 times that crossover:

  f_fast 2π C_Z / gm4 >= 1.5

DDTA4 does not use the fast bias. Its MO-TA reads node Z at YP1, so the loop through Z does not pass through the MI-DDA (design review, finding 23, and DDTA variants in ``doc/ddta.rst``). The prediction is kept, and its miss stays listed as ``tests:predictions-fast-bias`` in ``signoff/pending``.

The deck measures the bandwidth of W over YP1 in the unity-gain connection with 10 pF on W, by an AC run from 10 Hz to 1 MHz, first at IBIAS and then at ``ibias_fast`` from a new operating point. The bandwidth at IBIAS is read but enters no rule. The script computes the ratio at every point and prints the least with its point. When that is below 1.5 it prints a line that begins ``sizing: miss:`` and goes on, so the predictions are still written (tests ``fast-*`` and ``predictions-fast-bias``). When the follower at the fast bias is already below -3 dB at 10 Hz, the deck skips the -3 dB measurement and the ratio is 0 (``sizing::fast_point``, test ``fast-not-following``).

With ``ibias_fast`` at 30 nA (6 x IBIAS) the follower reaches only 0.18 to 1.07 times the Z loop's crossover where it follows at all, and the 1.5 margin is missed at every point (``make sizing``, 2026-12-25). At ss and at tt -20 C, both at 0.45 V, it does not follow, with a gain from YP1 at 10 Hz of -19.2 dB and -29.3 dB. MP cannot carry 30 nA with the 0.45 V supply there, so pf falls to 18 mV at ss and 11 mV at tt -20 C, the first stage is starved and W sits at 13 mV and 10 mV (decks of ``make sizing``, 2026-12-25, with pf and W printed after the fast operating point). The loop through Z is held by the ``z_phase_margin`` row of ``signoff/ddta.toml``.

Predictions
-----------

``design/predictions.csv`` is written by the run of ``make sizing`` of 2026-12-25, whose log is ``build/run/sizing.log``. The output conductance of one output is not a column of the file and is taken from the log's line for each point.

.. list-table:: ``design/predictions.csv`` and ``build/run/sizing.log``, ``make sizing``, 2026-12-25
   :header-rows: 1

   * - corner
     - VDD
     - gm2 nS
     - eq. (8) over gm2
     - gout per output nS
     - gX nS
     - f0 Hz
     - Q
     - LP DC dB
     - beta at f0
     - beta DC
     - least Cc pF
     - follower over Z loop
   * - tt
     - 0.50
     - 26.356
     - 1.21
     - 0.367
     - 0.7493
     - 199.99
     - 1.0000
     - -0.000
     - 0.2432
     - 0.3159
     - 1.912
     - 0.958
   * - ss
     - 0.50
     - 24.010
     - 1.35
     - 0.346
     - 0.7024
     - 182.26
     - 0.9988
     - -0.011
     - 0.2439
     - 0.1413
     - 1.770
     - 0.344
   * - ff
     - 0.50
     - 28.444
     - 1.10
     - 0.389
     - 0.8611
     - 216.04
     - 0.9973
     - -0.017
     - 0.2466
     - 0.3414
     - 1.949
     - 1.022
   * - tt -20 C
     - 0.50
     - 24.237
     - 1.47
     - 0.361
     - 0.7334
     - 184.06
     - 0.9974
     - -0.018
     - 0.2443
     - 0.3124
     - 1.738
     - 0.183
   * - tt 85 C
     - 0.50
     - 26.958
     - 1.02
     - 0.384
     - 0.9277
     - 205.19
     - 0.9914
     - -0.055
     - 0.2473
     - 0.2326
     - 1.833
     - 1.071
   * - tt
     - 0.45
     - 24.730
     - 1.27
     - 0.414
     - 0.8438
     - 188.20
     - 0.9919
     - -0.051
     - 0.2444
     - 0.3281
     - 1.740
     - 0.348
   * - ss
     - 0.45
     - 20.477
     - 1.56
     - 0.375
     - 0.7608
     - 155.96
     - 0.9876
     - -0.091
     - 0.2466
     - 0.1706
     - 1.430
     - 0.000
   * - ff
     - 0.45
     - 27.034
     - 1.14
     - 0.443
     - 0.9691
     - 205.92
     - 0.9894
     - -0.067
     - 0.2474
     - 0.3420
     - 1.816
     - 0.584
   * - tt -20 C
     - 0.45
     - 18.544
     - 1.88
     - 0.365
     - 0.7417
     - 141.28
     - 0.9836
     - -0.118
     - 0.2484
     - 0.3283
     - 1.184
     - 0.000
   * - tt 85 C
     - 0.45
     - 25.942
     - 1.05
     - 0.469
     - 1.1001
     - 198.27
     - 0.9803
     - -0.127
     - 0.2494
     - 0.2607
     - 1.759
     - 0.873

The file also holds gm1 to gm4 (gm4 at ISET, not the gm at ISET sqrt(10) of the fast-bias rule), gY, C1 and C2 with their divider capacitance, equation (8)'s gm (``gm_eq8_ns``), the in-band and DC Aβ of equation (4) (``avo_db``, ``avo_dc_db``), m1, m2, the bulk level of side B at both gmin settings (``bulk_mv``, ``bulk_mv_alt``) and the simulated loop gains (``loop_f0_db``, ``loop_dc_db``). f0 follows the simulated gm at the fixed ISET. It spans 182 Hz to 216 Hz at 0.5 V and 141 Hz to 206 Hz at 0.45 V, lowest at tt -20 C and 0.45 V and highest at ff and 0.5 V. Q stays within 2 % and the LP DC gain within 0.13 dB of their design values at every point. The output conductance of one output is 0.367 nS at tt and 0.5 V. It spans 0.346 nS to 0.389 nS at 0.5 V and 0.365 nS to 0.469 nS at 0.45 V, highest at tt 85 C and 0.45 V, so every point stays below the 0.5 nS of the ``output_conductance_ddta1`` to ``_ddta4`` rows.

Limits of the prediction
------------------------

- The tracking alpha of each DDTA takes equation (4), the DC open-loop gain, with beta at f0. The MI-DDA's own poles are not modelled, so alpha is set by a loop gain of 52 dB to 73 dB where the simulated loop gain at f0 is 15 dB to 21 dB and in quadrature.
- The follower at ``ibias_fast`` reaches only 0.18 to 1.07 times the Z loop's crossover, misses the 1.5 margin at every point and does not follow at ss and tt -20 C at 0.45 V. DDTA4 does not use the fast bias. At the fast bias the deck reads the bandwidth alone, and the Cc rule, W, the bulk levels and the supply current are taken at IBIAS only.
- Only ``mota2`` and its + output OP1 are simulated. The - outputs of DDTA3 and DDTA4 take the gm and gout of OP1, and DDTA1's output takes them scaled by gm1/gm3. OP1 and IN are held at VCM, not at the levels of the biquad's nodes and of W.
- Equation (8) overestimates the simulated gm by up to 1.88 times and is printed for comparison only (``tests:predictions-eq8``).
- The bulk levels at ss and tt -20 C are one solution of an ill-conditioned state and are shown with their spread over two solver settings. The second starting point that the plan asks of DC benches, the end of a long transient, is not run here.
