Biquad
======

The biquad is four DDTA variants and two grounded MIM capacitors, wired as the topology study settled them, so that Vo2 = N(s)/D(s) with D = s\ :sup:`2` C1 C2 + s C1 gm3 + gm2 gm3 (equations 10, 11 and 13 of "0.5-V 281-nW Versatile Mixed-Mode Filter Using Multiple-Input/Output Differential Difference Transconductance Amplifiers"). It is drawn at schematic level (``xschem/biquad.sch`` and ``xschem/biquad.sym``, written by ``xschem/ddta.tcl`` from the ``biquad`` section of ``design/table.tcl``). The layout is not built yet.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - YP1
     - YP2
     - YN1
     - YN2
     - W
     - outputs
   * - XD1
     - ddta1
     - V1
     - VCM
     - V2
     - VCM
     - internal (w1)
     - OP1 to X
   * - XD2
     - ddta2
     - X
     - V3
     - V4
     - VCM
     - VO3
     - OP1 to Y
   * - XD3
     - ddta3
     - Y
     - V5
     - V6
     - VCM
     - VO2
     - ON1 to X, ON2 to Y, OP1 to Z
   * - XD4
     - ddta4
     - Z
     - VCM
     - VCM
     - VCM
     - VO1
     - ON1 to Z, OP1 to IO1, ON2 to IO2

C1 on X is 44 and C2 on Y is 48 MIM units of 14.885 um (0.4544 pF each), 19.99 pF and 21.81 pF to VSS. The unit count gives C2/C1 = 12/11 = 1.0909 against the sizing script's trim of 1.0914, and DDTA1's outputs carry the gm1/gm3 trim (1.029). Node Z carries no capacitor of its own. X, Y and Z are the pins I1, I2 and I3.

ISET and IBIAS each feed the four DDTAs through one common-centroid PMOS mirror, the primitive ``mirror_p_11111_sc4`` (five equal units of two self-cascode fingers, 2/4 under 2/1). Output D0 is the diode on the pin, and D1 to D4 feed XD1 to XD4. The pins therefore sink their currents toward VSS, and the pin sits about one VSG below VDD (0.224 V for ISET at tt).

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
     - signal ground, VDD/2
   * - V1 to V6
     - input
     - voltage inputs
   * - I1, I2, I3
     - inout
     - nodes X, Y and Z, the current inputs
   * - VO1, VO2, VO3
     - output
     - voltage outputs, W of XD4, XD3 and XD2
   * - IO1, IO2
     - output
     - current outputs, to be held near VCM
   * - ISET
     - input
     - setting current drawn from the pin, 6.0007 nA for 200 Hz
   * - IBIAS
     - input
     - MI-DDA bias current drawn from the pin, 5 nA

Functions
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - function
     - inputs (others at VCM)
     - output
     - form
   * - LP
     - V1
     - VO2, VO1
     - gm1 gm2 / D
   * - LP
     - V1 = V5
     - VO3
     - gm1 (s C2 + gm3) / D plus s C1 C2 (s + ...) terms that cancel with V5
   * - BP
     - V3
     - VO2
     - s C1 gm2 / D
   * - HP
     - V5
     - VO2
     - s\ :sup:`2` C1 C2 / D
   * - BS
     - V1 = V5
     - VO2
     - (s\ :sup:`2` C1 C2 + gm1 gm2) / D
   * - AP
     - V1 = V4 = V5
     - VO2
     - (s\ :sup:`2` C1 C2 - s C1 gm2 + gm1 gm2) / D
   * - CM LP, BP, HP
     - I1 into X; I2 out of Y; I3 into Z with -I3 into X and Y
     - IO1, and inverted at IO2
     - as the topology study derives them

Benches
-------

Every bench is an xschem testbench (``xschem/biquad_*_tb.sch``) that instantiates ``biquad.sym``. ``make benches`` netlists them with ``xschem/netlist.tcl -bench`` into the committed decks ``benches/biquad_*.sp``, and ``tests/biquad.test`` holds the decks current. The control part of each deck is in ``benches/biquad_*.inc``. Each input source carries a 1 MOhm load, because a source whose branch current is a femtoampere never meets abstol of 1e-18 A and the operating point then takes minutes. VO1, VO2 and VO3 carry 10 pF each.

The operating point is found by ngspice's transient op (``optran 0 0 0 10m 60 0``): 60 s in 10 ms steps with the supplies on, which is the state the circuit reaches. Newton, gmin stepping and source stepping found no operating point of the whole biquad at ss and tt -20 C within 16 minutes, and failed in 6 s with the iteration limits at 100. At tt the transient op gives VO2 and the supply current of the gmin-stepped operating point within 6 uV and 0.01 nA. At ss and tt -20 C the 60 s point reads VO2 within 0.01 mV of a 300 s one.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - op
     - the operating point at gmin 1e-15 and 1e-18
     - supply_current_na, slack_ut (least of every device that must saturate, self-cascode bottoms exempt), vo2_mv, bulk levels and slacks of each DDTA, slack of the output pairs and of the ISET and IBIAS copies
   * - dc
     - first 50 ms from the supplies on (uic, TMAX 0.1 ms): a swing of VO2 above 10 mV from 40 ms to 50 ms marks an oscillating filter, which reads -200 dB with no operating point sought. Then V1 at VCM - 10 mV, VCM and VCM + 10 mV, each from its operating point at both gmin settings, kicked by 1 mV for 1 ms and held for 20 s (TMAX 20 ms). ``benches/biquad.tcl dc`` reads the gain of each step from VCM and prints the one further from 0 dB, from the operating points (a point that moves more than 5 mV in 100 ms reads its held value) and from the ends of the holds (a hold whose last 5 s drift more than 0.1 mV reads -200 dB)
     - vo2_swing_mv, lp_dc_gain_db (four values), vo2_dc_mv
   * - ac
     - one AC run from 0.1 Hz to 100 kHz (50 points a decade) for each of V1, V3, V4 and V5; the functions are their sums, which AC analysis gives exactly
     - f0_hz (LP phase at VO2 crossing -90 degrees), q (LP gain at f0 over the gain at 0.1 Hz), f0_ratio and q_ratio (over ``design/predictions.csv`` of the same corner and supply), the gain of each function at f0/10, f0 and 10 f0, f0 and DC gain of the LP at VO1 and VO3
   * - cm
     - one AC run each for I1, I2 and I3 with its copies, IO1 and IO2 held at VCM
     - cm_f0_hz, cm_q, the gains of the CM functions at IO1, cm_hp_error_db_f0x10 (the CM high-pass at 10 f0 against the ideal high-pass of the same f0 and Q), cm_io2_balance_db
   * - tune
     - the LP at VO2 with ISET/sqrt(10) and ISET sqrt(10), each from its own operating point
     - f0_low_hz, q_low, f0_high_hz, q_high (as the ac bench reads f0 and Q), f0_span

Results
-------

Schematic figures from ``signoff sim signoff/biquad.toml BENCH --schematic --corner C`` of 2026-12-25, at 0.5 V. The dc row is judged at the worst of its four values.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - supply_current
     - 1000 nA at most
     - 548.9
     - 522.5
     - 580.1
     - 504.3
     - 614.0
   * - lp_dc_gain (worst end)
     - -1 dB to 1 dB
     - 0.095
     - 0.717 (-0.363 to 0.717)
     - 0.040
     - -2.160 (-2.160 to 1.054), miss
     - 0.040
   * - f0_prediction
     - 0.7 to 1.3
     - 0.935
     - 0.926
     - 0.947
     - 0.919
     - 0.942
   * - f0_nominal (tt only)
     - 160 Hz to 240 Hz
     - 187.0
     - (168.9)
     - (204.7)
     - (169.2)
     - (193.2)
   * - tuning_span
     - 5 at least
     - 6.90
     - 6.15
     - 6.76
     - 5.48
     - 6.46
   * - Q (no row; design Q 1)
     -
     - 1.295
     - 1.292
     - 1.315
     - 1.299
     - 1.359
   * - q_tune_low (Q at ISET/sqrt(10))
     - 0.8 to 1.2
     - 1.125
     - 1.123
     - 1.125
     - 1.129
     - 1.146
   * - q_tune_high (Q at ISET sqrt(10))
     - 0.8 to 1.2
     - 1.829, miss
     - 1.714, miss
     - 1.912, miss
     - 1.636, miss
     - 2.113, miss
   * - CM high-pass at 10 f0 against ideal
     -
     - +0.61 dB
     - +0.56 dB
     - +0.61 dB
     - +0.52 dB
     - +0.36 dB

At ss and -20 C, a crossing of the specification's ranges, the biquad fails: no setting current brings f0 near 200 Hz and its outputs rest well below VCM, because the DDTA's MO-TA has no headroom there (see the DDTA's crossings). It stands in signoff/pending as tests:crossing_biquad.

At 0.45 V (stretch rows) the supply current is 475 nA to 603 nA and f0_prediction 0.894 to 0.938. lp_dc_gain at 0.45 V holds at tt, ss and tt 85 C and reads -200 dB at tt -20 C, where one hold still drifts by 0.29 mV over its last 5 s.

The tune bench runs its transient ops at reltol 1e-3. At reltol 1e-4 the transient op at ISET sqrt(10) and tt 85 C creeps in steps of about 2 ms, as the nodes jitter by 0.3 uV, and took 1161 s alone (23.8 minutes for the bench); at 1e-3 the bench takes about 1 minute and gives the same f0 at both ends within 0.001 Hz. At tt, ss and tt -20 C the span moves by 0.01 % to 0.2 % between the two settings. The tuning_span figures above are from ``signoff sim signoff/biquad.toml tune --schematic`` at reltol 1e-3 (2026-12-25, after commit f981217).

The DC gain at tt -20 C is ill-conditioned as the hazard on bulk nodes says. With gmin 1e-15 the operating point at VCM + 10 mV reads VO2 2.2 mV low, and 20 s of hold move the VCM - 10 mV point by 2.1 mV, while the gmin 1e-18 points give 0.78 dB and 1.05 dB. The row stands in ``signoff/pending`` with this spread.

Q is 1.29 to 1.36 at every corner against the design Q of 1, and the BS notch at f0 is only 13 dB deep. The LP phase at VO2 is -90 degrees at f0 while the HP phase there is +97 degrees, so the two paths carry about 7 degrees of excess phase that the sizing script does not model. Most of it is the MI-DDAs' closed loop, whose loop gain at f0 is only 20 dB to 22 dB: at tt, IBIAS of 10 nA and 40 nA instead of 5 nA give Q of 1.181 and 1.089 and f0 of 191.6 Hz and 195.9 Hz, at 818 nA and 2364 nA of supply current (probe decks of the ac and op benches, 2026-12-25). The rest, about 0.09 at 40 nA, is not separated. Since IBIAS stays while ISET tunes f0, Q grows with f0: 1.12 to 1.15 at ISET/sqrt(10) and 1.64 to 2.11 at ISET sqrt(10) over the corners (tune bench, ``signoff sim signoff/biquad.toml tune --schematic`` of 2026-12-25, read again by the post script with q_low and q_high). It stands as tests:biquad_q, and the mc_q row fails with it, since that row counts samples within 20 % of the design Q. The q_tune_high row misses with it at every corner (``biquad:spec:q_tune_high/schematic``); q_tune_low is met.

Against the ideal model
~~~~~~~~~~~~~~~~~~~~~~~

``tclsh benches/biquad.tcl ideal FOLDER`` runs the topology study's ideal DDTA model with C1 = C2 = 20 pF and gm2, gm3 chosen for the f0 and Q that the ac bench measured (187.0 Hz and 1.295 at tt), and gm1 for its DC gain, and compares each function. From the tt ac run of 2026-12-25:

.. list-table::
   :header-rows: 1

   * - function, output
     - f0/10 (dB, degrees)
     - f0 (dB, degrees)
     - 10 f0 (dB, degrees)
   * - LP, VO2
     - -0.04, -1.4
     - 0.00, 0.0
     - +4.03, -166.6
   * - HP, VO2
     - -0.41, -33.6
     - -1.13, +7.0
     - +2.02, -54.2
   * - BP, VO2
     - -2.89, -18.3
     - -3.25, +3.4
     - +1.04, -113.2
   * - BS, VO2
     - -0.02, -1.1
     - +27.95, -40.0 (notch)
     - +2.15, -53.5
   * - AP, VO2
     - -0.30, +1.1
     - -2.16, +10.4
     - +2.91, -58.0
   * - LP, VO1
     - -0.27, -2.0
     - -0.22, -6.0
     - +5.03, +126.6
   * - LP, VO3
     - +4.45, -1.3
     - +4.41, +0.6
     - +15.65, +127.7

The ideal model reaches the measured Q by unequal gm2 and gm3, while the circuit has gm2 = gm3 and excess phase, so the BP gain at f0 (gm2/gm3 in the model) and the AP and BS at f0 differ by the same cause. At 10 f0 every function of the circuit carries a feedthrough about 36 dB below the passband that the ideal model lacks, which sets the LP stopband and the phase there.

Faults
------

``tests/faults/m1_over_one_gain.patch`` widens M9 and M10 of the MI-DDA, and so of every DDTA, from 6 um to 18 um, which makes m1 = 1.5. It is a ``[[fault]]`` of ``signoff/biquad.toml`` that must fail ``spec:lp_dc_gain``. The patched biquad oscillates near 1.8 kHz: from 40 ms to 50 ms after the supplies come on VO2 swings by 0.298 V at ff, 0.281 V at ss, 0.281 V at tt, 0.264 V at tt -20 C and 0.332 V at tt 85 C, and the dc bench prints -200 dB at each corner in about 2 minutes. The design swings by 0.1 uV to 23 uV over the same window at the five corners and both supplies. signoff does not count the catch yet, because the clean schematic misses ``lp_dc_gain`` at tt -20 C too, and the fault stands in ``signoff/pending`` (``signoff run signoff/biquad.toml --only faults`` of 2026-12-25).

Tests
-----

``tests/biquad.test`` holds the post script (``benches/biquad.tcl``) to a series RLC deck of f0 = 200 Hz and Q = 1.5 (f0 within 0.5 %, Q within 1 %), to made-up responses for the superposition signs, the CM high-pass error and the tuning span in both orders, to the prediction lookup of a corner and a supply that the file lacks, to garbled, missing, cut and mismatched data, to the worse of the two DC steps in both orders, and to the oscillation check just above and just below its 10 mV swing, with a missing or garbled swing line and points after a swing that fail. It also netlists every testbench and compares the deck with the committed one. ``tests/ddta_generator.test`` holds the biquad's schematic and symbol to the generator and its netlist to the connectivity table above.
