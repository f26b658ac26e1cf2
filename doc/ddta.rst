MIMO-DDTA
=========

The DDTA forms Vw = (Vy+1 + Vy+2) - (Vy-1 + Vy-2) at a low-impedance output W and turns Vw into output currents of either sign. It is built from a multiple-input differential difference amplifier (MI-DDA) in unity-gain feedback and a multiple-output transconductor (MO-TA), as in "0.5-V 281-nW Versatile Mixed-Mode Filter Using Multiple-Input/Output Differential Difference Transconductance Amplifiers", Section 2. The MI-DDA is drawn and held to its rows on the schematic. The MO-TA and the four variants that the biquad instantiates are not built yet.

MI-DDA
------

The MI-DDA is a two-stage amplifier. Its first stage is a non-tailed bulk-driven pair on two three-input C_B dividers, with partial positive feedback (PPF) from an upper and a lower cross-coupled pair, and a current mirror to a single output n1. The second stage M16, M13 drives W and is compensated by Cc from n1 to W. The positive side takes YP1, YP2 and VCM, and the negative side takes YN1, YN2 and W, so W follows the difference of the sums with beta = 1/3 on each side.

Each side of the pair is one well of ``prim::bdpair`` with ``diode 1`` (cell ``bdpair_p_n3_d4x6``). It holds an output device and a diode-connected device of the same size on the same bulk, the bulk being fed by three 0.5 pF MIM units and three R_MOS, each two cut-off pfet pairs of 0.42/4 in series. The gate of each output device is the diode node of the other side. A common-mode move of the bulks then moves both diode nodes so that the output currents do not change, and a differential move reaches the output devices through the bulk and through the gate with the same sign. The diode nodes carry the upper PPF pair M7, M8, whose bulks are on the same divider nodes as the pair, so that m2 stays at the width ratio whatever the bulk level. The lower PPF pair M9, M10 acts on the diodes M5, M6, which M12 and M11 mirror to the output. The sinks M3 and M4 set the pair's current from IBIAS. m1 and m2 are 0.5 by finger count (one finger of the cross-coupled device against two of the diode).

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
     - bias current, sunk into the diode MB; 5 nA, or 30 nA for DDTA4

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
   * - M1A, M1B (in ``bdpair_p_n3_d4x6``)
     - pfet
     - 4/6
     - 2 fingers each
     - bulk-driven output devices, gate on the other side's diode node
     - 16/3
   * - M2A, M2B (in ``bdpair_p_n3_d4x6``)
     - pfet
     - 4/6
     - 2 fingers each
     - bulk-driven diodes, nodes ka and kb
     - 16/3
   * - C_B (in ``bdpair_p_n3_d4x6``)
     - MIM
     - 15.62/15.62
     - 3 per side
     - 0.5 pF divider units
     - 0.5 pF
   * - R_MOS (in ``bdpair_p_n3_d4x6``)
     - pfet
     - 0.42/4
     - 4 per input
     - two cut-off pairs in series per input
     - 4/5
   * - M7, M8
     - pfet
     - 4/6
     - 1
     - upper PPF pair, bulk on bulk_n and bulk_p
     - 8/3
   * - M3, M4
     - nfet
     - 16/8
     - 1
     - sinks of ka and kb
     - 8/3
   * - M5, M6
     - nfet
     - 4/3
     - m = 2
     - lower diodes, nodes da and db
     - 8/3
   * - M9, M10
     - nfet
     - 4/3
     - 1
     - lower PPF pair
     - 4/3
   * - M11, M12
     - nfet
     - 4/3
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
     - 16/3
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
   * - Cc1 to Cc6
     - MIM
     - 15.62/15.62
     - 6
     - Cc = 3 pF, top plate on n1
     - 6 pF

The pair and M7, M8 have longer fingers and the sinks M3, M4 a larger area than the reference's devices because the W offset is ruled by their mismatch (see Misses). The larger gate area lowers the poles at the PPF nodes, so Cc is 3 pF where the two-stage estimate of ``make sizing`` asks 1.5 pF to 1.8 pF.

Bias points
~~~~~~~~~~~

DDTA4 closes the loop through node Z, whose crossover gm4/(2 pi C_Z) is about 18 kHz at ISET sqrt(10) with C_Z of 0.67 pF. Its MI-DDA therefore runs at a higher IBIAS. Only the current changes, so the phase margin holds at both points. At 0.45 V at ss and tt -20 C the first stage runs short of headroom at 30 nA, and the follower's bandwidth grows only from 3.8 kHz to 4.6 kHz at ss (``make sizing``), so a higher current buys little there.

.. list-table::
   :header-rows: 1

   * - instance
     - IBIAS
     - supply current (nA), least to greatest over the corners
     - least slack (UT)
   * - DDTA1 to DDTA3
     - 5 nA
     - 54.8 to 58.1
     - 3.70 (tt 85 C)
   * - DDTA4 (``ibias_fast``)
     - 30 nA
     - 320.0 to 338.0
     - 3.09 (tt -20 C)

The 5 nA column is from ``signoff run signoff/ddta.toml`` (2026-12-25), the 30 nA column from ``signoff sim signoff/ddta.toml op --corner tt,ss,ff,tt_cold,tt_hot --at ibias=30n`` (2026-12-25). The 120 nA row of the configuration holds the 5 nA point.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/ddta.toml`` holds the rows below against ``build/xschem/midda.spice``, because the cell has no layout yet. The figures are from ``signoff run signoff/ddta.toml`` of 2026-12-25 (SIGNOFF OPEN), worst value per corner. Where a bench prints a figure for two solver settings (gmin 1e-15 and 1e-18) and two starting points (the operating point and the end of a transient from it that has settled to 0.1 mV over its last quarter), the range is given and the row is judged at its worst end.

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
     - 56.3
     - 55.3
     - 57.4
     - 54.8
     - 58.1
   * - least saturation slack (UT)
     - 4 at least
     - 9.32
     - 6.23
     - 6.13
     - 6.38
     - 3.70
   * - bulk level above VCM (mV)
     - printed
     - 63.1 to 63.2
     - 151.1 to 152.9
     - 11.7 to 11.9
     - 32.0 to 34.0
     - 113.6 to 113.8
   * - DC tracking error (%)
     - 1 at most
     - 1.18 to 1.89
     - 2.91 to 100
     - 0.42 to 0.44
     - 4.61 to 16.1
     - 6.55 to 6.58
   * - tracking error at 10 Hz (%)
     - 1 at most
     - 0.33
     - 0.44
     - 0.45
     - 0.40
     - 5.55
   * - linear range (mV)
     - 150 at least
     - 0
     - no value
     - 75
     - no value
     - 0
   * - phase margin at 5 nA (deg)
     - 45 at least
     - 57.2
     - 60.0
     - 56.3
     - 59.5
     - 59.6
   * - unity-gain frequency at 5 nA (kHz)
     - printed
     - 2.41
     - 2.18
     - 2.54
     - 2.38
     - 2.19
   * - phase margin at 30 nA (deg)
     - 45 at least
     - 58.6
     - 64.5
     - 56.3
     - 62.7
     - 57.4
   * - overshoot of a 10 mV step, 5 nA / 30 nA (%)
     - printed
     - 10.0 / 8.5
     - 6.9 / 2.9
     - 11.1 / 11.0
     - 7.5 / 4.5
     - 11.6 / 10.6
   * - input noise, 1 Hz to 200 Hz (uV rms)
     - 168 at most (stretch)
     - 118
     - 119
     - 153
     - 103
     - 393
   * - W offset, sigma of 40 samples (mV)
     - 20 at most
     - 98.8
     -
     -
     -
     - 125.1

The 100 % at ss is the value that the track bench prints when a held step has not settled after its last extension (1280 s). The linear range has no value at ss and tt -20 C because no operating point is found at VCM - 150 mV there. m1 and m2 from the schematic's operating point are 0.491 to 0.495 and 0.464 to 0.487 over the corners and both supplies (``make sizing``, see Sizing).

Misses
~~~~~~

The supply current, both phase margins and the 10 Hz tracking at four corners are met. The rest miss, and every miss stands in ``signoff/pending`` as ``ddta:spec:ROW/schematic`` with its best figure.

The DC behaviour is ruled by the bulk current of the pair. It flows out through the R_MOS of each input, so every R_MOS sits at the bulk rise (63 mV at tt, 114 mV at tt 85 C, 152 mV at ss), where its conductance depends strongly on the voltage across it. A W that is a few mV away from VCM then gives the R_MOS from W a conductance that differs from that of the R_MOS on YP1, and the DC divider gains of the two sides differ by 1 % to 7 %. That difference, not the open-loop gain, sets the DC tracking error (1/(1 + A beta) is 0.1 % at tt), and it also ends the linear range at the first step. At tt 85 C the R_MOS is low enough that the divider is resistive at 10 Hz, so the same difference appears in band.

The W offset is the bulk-referred offset of the first stage over beta_dc (0.094 at tt). A sensitivity run of the hand deck below (1 mV in series with each gate, reference-like sizes) gives the sinks M3, M4 the largest weight, 45 mV at W for each mV, followed by the diodes (17 mV) and M7, M8 (8.5 mV). 5 of 40 samples at tt and 9 of 40 at tt 85 C sit with W near VSS, and the one that was held for 20 s stayed there. There the R_MOS from W carries its saturated current and cannot pull bulk_n back, so the loop is open. The other samples give a sigma of 59 mV at tt and 54 mV at tt 85 C.

Levers tried for the offset, each with 20 fixed-seed samples at tt, read at the end of a 300 s transient from the operating point on a hand deck of the same topology (2026-12-25, not committed):

.. list-table::
   :header-rows: 1

   * - attempt
     - sigma of the samples not at VSS (mV)
     - samples at VSS
   * - reference-like sizes: pair, M7 and lower devices 4/3, sinks 8/3
     - 79
     - 5 of 20
   * - sinks 16/8 or 32/8, pair and M7 4/6 or 4/8, lower devices 4/3 to 8/8
     - 49 to 58
     - 2 to 4 of 20
   * - smaller pair junctions: pair and M7 2/8, sinks 16/8
     - 41 to 47
     - 3 of 20
   * - R_MOS of 1/8 or 2/8 (two or four pairs) with the larger devices
     - 32 to 57
     - 0 to 5 of 20

The R_MOS attempts are not taken. The plan fixes the DDTA's R_MOS at two 0.42/4 pairs with its own resistance row, and the pair cell with four 1/8 pairs per input measured 51,130 um2 against 16,023 um2. The schematic keeps the second attempt's direction with a pair of 4/6, whose two-finger islands stay within the 15 um latch-up distance to the tap that 4/8 broke. The lever left is the one the plan names for finding 10, a pseudo-resistor whose value is held by a bias, so that the R_MOS works near zero volts and no longer sets the DC gain of each side.

The slack of 3.70 UT at tt 85 C is that of M15, whose VDS is the VSG of M16. A longer or narrower M16 raises it at the cost of the second pole. The noise stretch row misses at tt 85 C (393 uV), the corner where the divider is resistive in band.

Crossings
~~~~~~~~~

The op and track benches were run once outside CI (``signoff sim signoff/ddta.toml op track --schematic``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - point
     - result
   * - ss, -20 C, 0.5 V
     - no operating point with the bench's solver settings; it converges at reltol 1e-4 and gmin 1e-15 with 53.4 nA, bulks at +75 mV and M11 at 2.8 UT, and fails again at gmin 1e-18
   * - ff, 85 C, 0.45 V
     - 63.7 nA; DC and 10 Hz tracking errors of 35 %, with DC divider gains of 0.171 and 0.239 on the two sides; M15 at 1.0 UT

Both are listed in ``signoff/pending`` (``tests:crossing_midda``), with no mend. The R_MOS at ff 85 C is 0.74 GOhm, below its load rule, which is the crossing that the plan names.

Tests
~~~~~

``tests/ddta.test`` holds the benches' own arithmetic (``benches/ddta.tcl``) and known answers of every deck on an ideal stand-in (``tests/cases/ddta/``), and checks on the schematic at tt: the 10 Hz tracking error against 1/(1 + A beta) from the printed gains, the DC error against the printed steps, the phase margin against the one implied by the step's overshoot within 5 degrees at both biases, and the sigma of the 40 offsets computed apart. Missing, garbled and duplicated figures fail with an error.
