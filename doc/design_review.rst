Design review
=============

The plan was reviewed twice before design work, once from the requirements alone and once after the first primitives were measured. Each finding is listed here with its failing case, its severity, the fix that the plan takes, and the test or run that covers it. A finding whose test or run is not built yet stands as a ``tests:`` row of ``signoff/pending`` and leaves that list only when the test exists and passes.

Findings of the plan's reviews
------------------------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - A bulk-current rule for R_MOS kills the LP gain.
     - high
     - Holding the bulk rise below 10 mV with 45 pA at -20 C needs R_MOS near 15.6 MOhm at 27 C, which loads X and Y with 43 nS against a 25 nS gm. The LP DC gain falls to -15 dB at tt and -74 dB at tt 85 C.
     - R_MOS is sized for its load: 2/(3 R_MOS) below 2 % of the lowest tuned gm, so 4.5 GOhm or more at every corner. The bulk rise is accepted, predicted and reported.
     - The ``rmos_resistance`` row of ``signoff/primitives.toml`` (two pfet pairs of 0.42/4, 7.50 GOhm at tt 85 C, the lowest corner). ``make sizing`` carries the divider load in gX and gY (2 pS at tt) and predicts the bulk level at every point. The op, dc and start-up benches are not built: ``tests:finding1_rmos_load``.
   * - 2
     - The MO-TA's output conductance loads C1 and C2.
     - high
     - Outputs with L = 1 um measure 4.4 nS each, and X and Y carry two each, so the LP DC gain is -3.4 dB and Q 0.71. Even L = 8 um leaves -0.92 dB to -1.23 dB and Q near 0.85, and about 6 of 40 samples fall below 0.8 Q.
     - 0.5 nS at most per output with long self-cascode bottom devices, and the sizing script trims gm1/gm3 and C2/C1 against gX and gY.
     - The ``output_conductance_ddta1`` to ``_ddta4`` rows of ``signoff/ddta.toml`` (``benches/cell_gm.inc``) and the hand check of ``tests/mota.test`` against a DC sweep. The biquad's ``lp_dc_gain`` row on the schematic reads 0.095 dB at tt, 0.040 dB at ff and tt 85 C and 0.717 dB at ss (dc bench, ``signoff sim signoff/biquad.toml dc`` of 2026-12-25), and misses at tt -20 C on the bulk nodes' spread (finding 10). The mc_q row is not built: ``tests:finding2_output_conductance``.
   * - 3
     - A DC sweep cannot see m1 above 1.
     - high
     - With M9 and M10 at 12/3, m1 is 1.5. The DC solution stays at the unstable balanced point and reads a gain of 1.005, while a transient diverges within 2 ms, so the m1_over_one_gain fault would pass.
     - The LP DC gain comes from a settled transient that starts at the operating point, and a latched amplifier prints a failing figure. THD refers harmonics to the expected fundamental when the measured one is smaller.
     - The sizing script refuses m1 or m2 of 1 or more (tests ``eq4-m1-one``, ``eq4-m2-one``, ``ddta-latch``). The biquad's dc bench starts a transient at each operating point, kicks V1 by 1 mV and reads a point that moves more than 5 mV from its transient (test ``dc-latched-hold``), and the fault m1_over_one_gain of ``signoff/biquad.toml`` widens M9 and M10 to m1 = 1.5 against ``spec:lp_dc_gain``. That copy does not latch in the biquad but oscillates near 1.8 kHz, with VO2 swinging by 0.26 V to 0.33 V at all five corners, and its transient op crept for over 8 minutes without a point. The dc bench therefore first runs 50 ms from the supplies on and reads a swing of VO2 above 10 mV from 40 ms to 50 ms as -200 dB without seeking an operating point (tests ``dc-ring-past``, ``dc-ring-within``); the design reads 0.1 uV to 23 uV there. signoff judges no catch while the clean schematic misses ``lp_dc_gain`` at tt -20 C (``biquad:faults:m1_over_one_gain``, ``signoff run signoff/biquad.toml --only faults`` of 2026-12-25). The fault m1_over_one_thd is not built: ``tests:finding3_m1_latch``.
   * - 4
     - ISET of 6 nA puts f0 above 240 Hz.
     - medium
     - With the bulk forward-biased, gmb/ID is 8.2 to 8.8 /V rather than 6 /V, so f0 at tt is 236 Hz to 281 Hz against the 160 Hz to 240 Hz row.
     - The sizing script sets ISET from the simulated tt gm.
     - ``make sizing`` sets ISET to 6.0007 nA for a predicted 199.99 Hz at tt from the MO-TA's simulated gm (test ``predictions-f0-tt``). The biquad's ac bench reads 187.0 Hz at tt on the schematic, and f0 over the prediction of each corner is 0.919 to 0.947 (``f0_nominal`` and ``f0_prediction``, ``signoff sim signoff/biquad.toml ac`` of 2026-12-25).
   * - 5
     - A 4 UT headroom check fails a correct design.
     - medium
     - Self-cascode bottom devices sit in triode by design, at 11 mV (nfet) and 15 mV (pfet).
     - 4 UT applies only to devices that must saturate, and the op bench prints the slack of each stack.
     - The op bench of ``signoff/ddta.toml`` prints the VDS over UT of each MI-DDA device that must saturate and holds the least to 4 UT (``saturation_slack``). On the schematic it reads 3.70 UT at tt 85 C (M15) and stands in ``signoff/pending``. The DDTA variants' op benches hold the MI-DDA's devices with the MO-TA's tails, pair, sinks, copies and self-cascode tops to 4 UT, the bottoms exempt (``saturation_slack_ddta1`` to ``_ddta4``, 4.33 UT at worst). The biquad's op bench prints the same slacks for each of its four DDTAs, the tops of the output pairs and of the ISET and IBIAS copies, and their least, ``slack_ut``: 4.99 UT at tt, 4.35 UT at ss, 5.13 UT at ff, 4.49 UT at tt -20 C and 4.58 UT at tt 85 C (``signoff sim signoff/biquad.toml op`` of 2026-12-25).
   * - 6
     - The guard-ring script passes an empty or nested layout.
     - medium
     - Magic loads a missing file as an empty cell without an error. The C_B array rings sit inside the pair's ring, so deleting one still leaves the array inside a closed ring.
     - An empty cell, missing layout or missing extraction fails, the counts found must equal the netlist's, and each array or well is matched to its own innermost ring within a fixed gap.
     - ``rules/guard_rings.tcl`` with the cases of ``tests/cases/rings`` (``tests/guard_rings.test``), ``make check-rings`` on all 27 primitive cells, and the ring_deleted fault of ``signoff/primitives.toml``.
   * - 7
     - The C2-half fault escapes an f0 read at -3 dB.
     - medium
     - Halving C2 moves the -3 dB point by 8 %, inside the 30 % window, while the natural frequency moves by 1.41 to 1.51 times.
     - f0 is read where the LP phase crosses -90 degrees, and Q is the LP gain there over the DC gain.
     - The sizing script predicts f0 and Q in those terms, held to an ideal simulation (test ``loss-model-simulated``). The biquad's ac bench reads f0 where the LP phase at VO2 crosses -90 degrees and Q as the gain there over the gain at 0.1 Hz, held to a series RLC deck of f0 = 200 Hz and Q = 1.5 (``tests/biquad.test``). The fault c2_half_f0 is not built: ``tests:finding7_f0_phase``.
   * - 8
     - CI has no margin on two cores.
     - medium
     - About 50 transients, 85 short runs, four extractions and six fault builds come to 55 to 64 minutes on two cores against the 60-minute limit.
     - Dynamic range from one transient with two windows, fault builds with ``make layout``, and CI timed on two cores against 45 minutes.
     - ``doc/ci_budget.rst`` holds the measured times of the stages built so far. With the biquad's op, dc, ac and tune benches and its fault, ``make test`` took 3373 s on two cores (clean clone of commit 8473282), over the 45-minute target: ``tests:finding8_ci_budget``.
   * - 9
     - The block misses the 0.1 mm2 area stretch.
     - medium
     - Dummy rings around every array take the 152 MIM units to about 320 sites, 0.092 mm2 before any transistor.
     - One array and one dummy ring for each DDTA's C_B and Cc, and the DDTA transistors under the C1 and C2 array.
     - The biquad layout and its area row are not built: ``tests:finding9_area``.
   * - 10
     - DC figures of bulk-fed nodes are ill-conditioned at ss and tt -20 C.
     - high
     - The extracted divider at ss reads +123 mV and a DC gain of 0.037 at gmin 1e-15, and -10 mV and 0.23 to 0.27 from other solver settings. tt -20 C spreads from -22 mV to +19 mV.
     - DC figures at those corners are a spread over two solver settings and two starting points, judged at the worst end.
     - The ``divider`` bench of ``signoff/primitives.toml`` prints the bulk level and the DC gain at gmin 1e-15 and 1e-18, each from the operating point and from a transient that has settled to 0.1 mV over its last quarter, with abstol, reltol, the iteration limits, gear integration and TMAX set and ngspice's transient fallback off (known-answer and drift cases in ``tests/benches.test``). With these settings the extracted pair reads 122.9 mV to 123.9 mV and 0.0308 to 0.0382 at ss, and 18.7 mV to 20.3 mV and 0.173 to 0.233 at tt -20 C (``signoff sim signoff/primitives.toml divider settling``, 2026-12-25). The review's -22 mV at -20 C was not reproduced with these settings. It appeared in the probes only at reltol 1e-5, where the operating point does not converge and the transient's own starting point lands there, and an operating point started from -22 mV (a nodeset) at the bench's settings converges to +19.6 mV. Trapezoidal transients ring on the bulk by up to 0.7 mV at -20 C, so the bench integrates with gear. ``make sizing`` reads the bulk at two gmin settings and takes the worse divider gain and load (tests ``worse-beta-first``, ``worse-beta-second``, ``worse-load-both``), with no second starting point. The DC benches of ``signoff/ddta.toml`` print every DC figure at both settings and from both starting points at every corner, with ngspice's transient fallback off. The MI-DDA schematic then reads bulk levels of 151.1 mV to 152.9 mV at ss and 32.0 mV to 34.0 mV at tt -20 C, and DC tracking errors of 2.9 % to 100 % (a held step that never settled) and 4.6 % to 16.1 % (``signoff run signoff/ddta.toml``, 2026-12-25). The biquad's DC benches are not built: ``tests:finding10_dc_spread``.
   * - 11
     - 1/beta_dc multiplies the MI-DDA's offsets at DC, and nothing measured it.
     - high
     - At tt 85 C beta_dc is 0.086, so an 8 mV bulk-referred offset and a 9 % R_MOS mismatch put about 130 mV (1 sigma) on W, and VO2 runs out of the swing that the THD row needs.
     - The DDTA configuration holds the sigma of the W offset to 20 mV over 40 samples at tt and tt 85 C, and the biquad's Monte Carlo prints VO2's DC level.
     - The offset bench of ``signoff/ddta.toml`` reads the W offset over 40 samples at tt and tt 85 C: a sigma of 98.8 mV and 125.1 mV on the schematic, with 5 and 9 samples held at VSS (``signoff run signoff/ddta.toml``, 2026-12-25). The miss stands as ``ddta:spec:offset/schematic``, and the levers tried are tabled in ``doc/ddta.rst``. The biquad's mc bench is not built: ``tests:finding11_w_offset``.
   * - 12
     - The tracking rule ignored beta.
     - medium
     - 40 dB of open-loop gain gives 3.2 % tracking error at beta = 0.303, and at beta_dc = 0.086 DDTA1 alone costs 0.82 dB of LP DC gain.
     - Aβ of at least 99 in band and at DC, measured by the track bench, and the LP DC gain predicted with beta_dc.
     - ``make sizing`` predicts Aβ from equation (4) and simulates the loop of the MI-DDA schematic: 45 dB to 66 dB at DC over the corners and both supplies, but only 20 dB to 22 dB at f0. The track bench of ``signoff/ddta.toml`` measures the tracking error at DC and at 10 Hz, and ``tests/ddta.test`` holds it to 1/(1 + A beta) from the printed gains. On the schematic the 10 Hz error is 0.33 % to 0.45 % except 5.55 % at tt 85 C, and the DC error misses at four corners because the DC divider gains of the two sides differ, not because of A (``ddta:spec:track_dc/schematic``, ``ddta:spec:track_10hz/schematic``).
   * - 13
     - A 2 pF C_Z cuts off the current-mode high-pass.
     - medium
     - The pole gm4/C_Z sits at C1/C_Z times f0 at every setting, 8 f0 with 2.5 pF, so the CM high-pass at IO1 loses 4.1 dB at 10 f0.
     - DDTA4's MI-DDA is biased faster, so that the Z loop is stable with C_Z of 0.67 pF or less and the pole stays above 30 f0.
     - The ``z_phase_margin`` and ``z_capacitance`` rows of ``signoff/ddta.toml`` (``benches/ddta4_zloop.sp``) and the step bench ``benches/ddta4_zstep.sp``. The faster bias does not make the loop stable, so DDTA4's MO-TA reads Z at YP1 instead (finding 23). The cm bench is not built: ``tests:review2_z_loop``.
   * - 14
     - The brown-out comparator had no primitive without a divider.
     - medium
     - The only pair primitive feeds each bulk through C_B and R_MOS, which passes 0.086 to 0.30 of a slow change.
     - ``prim::bdpair`` gains a variant without a divider, bulks as ports, with its own sweep points.
     - The variant is not built (``prim::bdpair`` takes 1 to 4 inputs): ``tests:finding14_bdpair_nodivider``.
   * - 15
     - A start-up run of a minute does not fit CI at the ramp's time step.
     - medium
     - Without TMAX ngspice caps its step at TSTEP, so a 10 us step over 60 s is 6 million steps.
     - A ramp run and a settling run with a large TMAX, TMAX set in every transient bench.
     - The start-up bench is not built: ``tests:finding15_startup``.
   * - 16
     - Schematic netlists have no junctions, so every pre-layout DC figure is optimistic.
     - high
     - On the schematic the three-input pair at tt 85 C reads a bulk rise of 14 mV and a DC divider gain of 0.254, after extraction 83 mV and 0.086.
     - Every pre-layout netlist carries its layout's junction geometry, and a test holds the schematic divider to the extracted one at tt 85 C.
     - Every transistor that ``prim::bdpair``, ``prim::rmos`` and ``prim::mirror`` write carries the junctions of its drawn strips, split as Magic's extraction splits them. ``tests/junctions.test`` checks them device by device against ``signoff extract`` for six cells and runs the divider bench at tt 85 C, where the proc-written pair reads 82.8 mV and 0.086 like the extracted one, and fails the pair stripped of its junctions (14.0 mV and 0.254). The R_MOS schematic now reads 21.9 TOhm at tt -20 C, as extracted (``doc/primitives.rst``). The sizing decks carry junction geometry too (test ``junction-extracted``).

Cases of the second reading
---------------------------

A second reading of the plan and the specification, in which nothing was simulated, found five more cases. Each was checked against the plan's figures and, where the part exists, against the primitives' runs.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - rule for the part
     - covered by
   * - dc bench reads the capacitor ratio
     - At -20 C the bulk of a divider is fed through R_MOS of 21.9 TOhm each (``rmos`` bench, tt -20 C, extracted) against 1.5 pF of C_B, so its time constant is about 12 s. A 40 ms step only sees the equal C_B units. The case estimates that an R_MOS conducting 30 % less on one input moves the settled LP gain to -2.8 dB, which such a step reads within 0.5 dB of 0 dB. On the extracted three-input pfet pair a 10 mV step on one input gives a bulk gain after 40 ms of 0.250 at tt, 0.296 at ss and 0.302 at -20 C, while the settled gain is 0.142 at tt, 0.0308 to 0.0382 at ss and 0.173 to 0.233 at -20 C (``settling`` and ``divider`` benches, ``signoff sim signoff/primitives.toml divider settling`` of 2026-12-25). The settled gains at ss and -20 C span two gmin settings and two starting points. Only ff and 85 C settle within 40 ms.
     - The dc bench holds each step until the bulk nodes and VO2 have settled at that corner and fails while VO2 still drifts at the end. The DC gain under mismatch is taken the same way.
     - The biquad's dc bench holds each point of V1 for 20 s after a 1 mV kick and reads -200 dB when VO2 drifts more than 0.1 mV over the last 5 s (``benches/biquad.tcl dc``, test ``dc-figures``). It reads 0.095 dB at tt and misses at tt -20 C, where the points and holds spread from -2.16 dB to 1.05 dB (``biquad:spec:lp_dc_gain/schematic``). The DC gain under mismatch comes with the mc bench.
   * - loop around node Z
     - Z carries only about 0.5 pF, and DDTA4 closes a loop from Z through its MI-DDA and ON1. At ISET sqrt(10) gm4 is 79 nS, so gm4/C_Z is 158 krad/s, and a second stage of 40 nA into 10 pF on VO1 (100 krad/s) oscillates while the DDA's own phase margin row passes. VO2 stays clean, and the tune and cm benches are AC only.
     - As finding 13: DDTA4's MI-DDA is biased faster, C_Z stays at 0.67 pF or less, and the DDTA configuration gets a phase margin row for the Z loop at ISET sqrt(10) with 10 pF on VO1, with a transient that checks VO1.
     - ``z_phase_margin`` and ``zstep`` on DDTA4 (finding 23); the biquad transient on VO1 is not built: ``tests:review2_z_loop``
   * - brown-out trip depends on the ramp
     - A three-input divider biased through R_MOS passes 1/3 of a fast change but only about 0.1 of a slow one when cold, so a threshold set for a fast dip at 0.43 V lets a slow sag reach 0.27 V, and one set for the slow sag trips a fast dip at 0.479 V.
     - The detector divides VDD with a stack of equal diode-connected devices that drives the bulk directly, without R_MOS, and its trip bench measures both trip points with a fast ramp and with settled DC steps.
     - ``tests:review2_bod_ramp`` (detector not built)
   * - dynamic range past clipping
     - Scaling HD3 as A squared from 0.02 % at 50 mV peak gives 1 % at 354 mV peak, 707 mVpp from a 0.5 V rail, and 51 dB against 0.7 mV rms of noise, while even a rail-to-rail sine would give 48 dB.
     - The upper window runs at the claimed amplitude, and that amplitude counts only where the THD measured there, with all harmonics, is at most 1 %.
     - ``tests:review2_dr_clipping`` (dr bench not built)
   * - ring rule against the floorplan
     - The area budget puts the DDTA transistors under the C1 and C2 array, whose ring then encloses their wells and rings, which a rule that wants each ring to enclose nothing else fails. Moving them out leaves about 0.018 mm2 of the 0.1 mm2 for four DDTAs.
     - An array's ring may also enclose cells that lie under the array and carry their own rings. The fixed-gap test and one separate ring for each array and pair stay.
     - The rule is built: ``rules/guard_rings.tcl`` with the cases nested_ok_a, nested_ok_b and nested_pair_noring of ``tests/cases/rings``. ``tests:review2_ring_floorplan`` stands for the biquad layout, not built.

Two figures of the plan did not hold in the primitives' runs. A pfet R_MOS pair of 0.42/2 measures 1.67 GOhm at tt 85 C, not 8.9 GOhm, so the DDTA's R_MOS is two pairs of 0.42/4 (7.50 GOhm there). The bulk settles in seconds rather than 0.25 s at -20 C, as the first case shows, which the start-up bench must allow for.

Findings of the MI-DDA probes and the DC-path review
----------------------------------------------------

Probes of the first MI-DDA schematic with other seeds, starts and tolerances, and a review of the first DC-path change, gave six more findings. The DC path that answers them (the pair's sources on the rail vs, shared sources, R_MOS at the load rule) is described in the DDTA reference under DC path.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 17
     - Latched MI-DDA samples are real states, not artefacts of the operating point.
     - high
     - Samples 10, 11, 26, 27 and 29 at tt put W 225 mV to 250 mV below VCM, and a power-up ends in the same state.
     - Every sample is run from the operating point and from a 1 ms VDD ramp held until W settles, and every sample must lie within 75 mV of VCM.
     - The ``offset_peak`` row (``benches/ddta_peak.sp``). On the first schematic 9 of 40 samples at tt and 16 at tt 85 C lie beyond 75 mV (up to 250 mV). On the present one none does, with 39.9 mV at tt and 42.1 mV at tt 85 C at most.
   * - 18
     - Loose DC tolerances freeze a bulk node at tt -20 C.
     - high
     - With abstol 1e-16 A and vntol 1e-6 V a held step reads 14.2 % DC tracking error at one time step and 3.6 % at another.
     - abstol 1e-18 A and vntol 1e-8 V in every DC bench of a bulk-fed node, and a figure from a held transient counts only where two maximum steps five times apart agree within a tenth of its limit.
     - ``benches/hold.inc`` and ``benches/decide.inc``, used by the op, track, range and divider benches, with ``tests/two_step.test``. reltol is 1e-5 (1e-4 in the offset, peak, pull and divider operating points), not 1e-6, because ngspice finds no operating point at 1e-6 at ss and tt -20 C on any circuit tried: ``tests:dc_reltol``.
   * - 19
     - A bias-held pseudo-resistor keeps the latch and worsens it hot.
     - high
     - A held 4.75 GOhm stack latches 13 of 40 samples at tt 85 C, and W moved by 150 mV shifts its bulk by only 1.2 mV there.
     - The held R_MOS is dropped. The junction is cut instead, and a pull row holds the bulk shift that W produces.
     - The ``pull`` row (``benches/ddta_pull.sp``, at least 14 mV), with the hand check of ``tests/peak_pull.test``. The first schematic gives 6.1 mV at tt and 3.3 mV at tt 85 C, the present one 26.0 mV and 19.3 mV.
   * - 20
     - A held divider is resistive and nonlinear in band when hot.
     - high
     - A follower with 150 mVpp at 10 Hz gives 7.7 % THD at W at tt 85 C.
     - A linearity row: follower THD of W at 150 mVpp and 10 Hz of 0.5 % at most at every corner.
     - The ``linearity`` row (``benches/ddta_linearity.sp``, ``benches/thd.tcl``, ``tests/linearity.test``). The first schematic gives 0.91 % at tt 85 C, the present one 0.23 %.
   * - 21
     - A series stack on one held gate does not split its voltage.
     - medium
     - Two held devices at 4 UT take 0.7 UT and 3.3 UT, so the stack still saturates near UT/R0.
     - Dropped with finding 19.
     - none needed
   * - 22
     - A peak of 150 mV leaves no room for the signal.
     - medium
     - A W at VCM + 140 mV passes a 150 mV peak row, and VO2 then swings 215 mV above VCM with 150 mVpp.
     - The peak row is 75 mV, the DDA's 150 mV linear range less the 75 mV amplitude.
     - The ``offset_peak`` row at 75 mV.

Findings of the DDTA variants
-----------------------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 23
     - A faster MI-DDA does not stabilise the loop through node Z.
     - high
     - With the MO-TA on W, the loop Z, MI-DDA, W, MO-TA, ON1, Z at ISET sqrt(10) with 10 pF on W and Z at 0.41 pF has a phase margin of -117 to -86 degrees at IBIAS 5 nA, -67 to 4 degrees at 30 nA and 4 to 7 degrees at 100 nA over the corners, and a closed-loop transient at tt swings Z from 0.02 V to 0.48 V at 5 nA and 30 nA and from 0.11 V to 0.39 V at 100 nA (probe decks on the MO-TA's first sizing, 2026-12-25). The MO-TA alone lags 35 degrees at 21 kHz, so even an ideal follower leaves about 55 degrees.
     - DDTA4's MO-TA reads YP1, which is Z, instead of W. In the biquad YP2, YN1 and YN2 of DDTA4 are at VCM, so Vw is Z within the MI-DDA's tracking error and Io1 = -Io2 = gm3 Vo2 holds. The MI-DDA then only drives VO1 and stays at IBIAS 5 nA. The self-cascodes were kept to 8 um bottoms and 2 um tops in two fingers, and the pair to 30/1, so that the MO-TA's own lag and the capacitance of Z stay low.
     - ``z_phase_margin`` (at least 45 degrees, 54.5 to 62.6 degrees), ``z_capacitance`` (0.67 pF at most, 0.531 to 0.545 pF) and ``z_overshoot`` (25 % at most, 8.8 % to 21.5 %), ``signoff run signoff/ddta.toml`` of 2026-12-25.
   * - 24
     - The MO-TA's gm does not scale in proportion to ISET.
     - medium
     - gm/ISET falls by about a quarter from ISET/sqrt(10) to ISET sqrt(10): gmb/ID of the input device falls from 8.6 /V to 7.4 /V as its gate moves and eta falls, and the tail and sink mirrors lose 5 % and 4 % at the top current. The gm span is 7.2 with the first sizing and 7.7 after the tails and sinks were widened, against the DDTA's own row of 9.
     - Listed as a miss. The biquad's tuning_span row asks for 5.
     - ``gm_span_ddta1`` to ``_ddta4`` (``ddta:spec:gm_span_ddtaN/schematic``)

Findings of the biquad
----------------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 25
     - Newton finds no operating point of the whole biquad at ss and tt -20 C.
     - high
     - Direct Newton, dynamic and true gmin stepping and source stepping ran for 16 minutes at ss and tt -20 C without a solution, and fail within 6 s with the iteration limits at 100. Four DDTAs without the biquad's loops fail the same way. At tt gmin stepping takes 33 s. A 0 V input source whose branch current is a femtoampere never meets abstol of 1e-18 A, which alone takes the tt operating point from 7 s to 27 s (probe decks, 2026-12-25).
     - The biquad benches take ngspice's transient op, 60 s in 10 ms steps with the supplies on. At tt it gives the gmin-stepped VO2 within 6 uV, and at ss and tt -20 C the 60 s point reads VO2 within 0.01 mV of a 300 s one. Each input source carries a 1 MOhm load. The tune bench's transient ops run at reltol 1e-3: at 1e-4 the one at ISET sqrt(10) and tt 85 C creeps in 2 ms steps for 19 minutes, and at 1e-3 it takes 1 minute with f0 within 0.2 % at tt, ss, tt -20 C and tt 85 C.
     - ``benches/biquad_*.inc``, doc/biquad.rst
   * - 26
     - Q is about 30 % above the design Q.
     - medium
     - The ac bench reads Q of 1.295 at tt and 1.29 to 1.36 over the corners against the sizing script's 1.00, the BS notch at f0 is 13 dB deep, and the HP phase at f0 is 97 degrees where the LP's is -90 (``signoff sim signoff/biquad.toml ac`` of 2026-12-25).
     - Not fixed. Most of the excess phase is the MI-DDAs' closed loop, whose loop gain at f0 is only 20 dB to 22 dB (finding 12): at tt, IBIAS raised from 5 nA to 10 nA and 40 nA takes Q to 1.181 and 1.089 and f0 from 187.0 Hz to 191.6 Hz and 195.9 Hz, at a supply current of 818 nA and 2364 nA against 549 nA (probe decks of the ac and op benches with IBIAS changed, 2026-12-25). With IBIAS fixed while ISET tunes f0, Q is 1.12 to 1.15 at ISET/sqrt(10) and 1.64 to 2.11 at ISET sqrt(10) (tune bench, q_low and q_high). So IBIAS alone cannot bring Q to 1 within the 1000 nA row, and it would have to track ISET; the levers left are the MI-DDA's bandwidth at its present current and a Q trim in the sizing script, which does not model the excess phase yet.
     - ``tests:biquad_q``
