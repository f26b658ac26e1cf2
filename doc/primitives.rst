Layout primitives
=================

Every primitive is a Tcl proc in the ``prim`` namespace that checks its parameters, returns a drawing script for Magic and the matching SPICE subcircuit, both from the same parameters. ``prims/build.tcl`` runs under Magic in batch mode, draws every point of ``prims/sweep.tcl`` as its own top cell and writes ``build/prims/CELL.mag``, ``build/prims/CELL.gds`` and ``build/prims/CELL.spice``. No kit cell or device generator is used. Every shape is painted by the procs, and ports are labelled on metal in the top cell. A proc that is given a parameter outside its limits stops with an error that names the parameter, and the build fails.

Coordinates are in microns and are snapped to the 5 nm grid. A subcircuit never carries ``m=``. Parallel devices and units are written as repeated instances.

Every transistor of a subcircuit carries the junctions of its drawn diffusion as ``ad``, ``as``, ``pd`` and ``ps``, counted the way Magic's extraction counts them. Each diffusion strip between two gates, or between a gate and the end of the row, has the strip width times W as its area and its whole outline as its perimeter. A strip shared by two devices is split evenly between them. The strip widths are those that the drawing procs use:

.. list-table::
   :header-rows: 1

   * - proc
     - strips
   * - ``prim::bdpair``
     - 0.4 um, drains on the odd strips of each island (on the even strips with ``shared 1``)
   * - ``prim::rmos``
     - 0.35 um for the joined drains, 0.36 um for the ends and the gate-tied nodes
   * - ``prim::mirror``
     - 0.4 um for the contacted nodes, 0.35 um for the inner node of a self-cascode

The one difference from the extraction is a device whose drain and source are the same net, such as the dummies of a plain mirror. Magic puts the diffusion of the whole net on one of them, while the procs split it strip by strip. netgen ignores these parameters, so lvs is not affected. Without them a schematic has no junctions at all, while the bulk nodes of the pair are ruled by them.

Guard ring
----------

``prim::guardring`` draws a closed tap ring whose inner edge is the given box. A p ring is p+ tap in the substrate, and an n ring is n+ tap in an n-well band. Both carry li and met1 straps over the full ring width with one licon and one mcon at each contact site. With ``dnw 1`` the n ring seals a deep n-well that fills the box. The n-well band is then at least 1.5 um wide and the deep n-well edge sits 0.4 um inside its outer edge, so an isolated p-well is left inside with 0.82 um of the box taken by the band.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - limits
     - meaning
   * - width, height
     - 10, 10
     - 1 um or more (3 um with dnw)
     - inner box
   * - type
     - p
     - p, n
     - tap type
   * - ring
     - 0.5
     - 0.42 um or more
     - tap and strap width
   * - pitch
     - 0.5
     - 0.4 um or more
     - contact pitch along the ring
   * - dnw
     - 0
     - 0, 1 (type n only)
     - deep n-well inside the ring

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - RING
     - met1
     - the ring, tied to ground for a p ring

The ring cell has no device, and signoff's lvs does not take such a cell (see Sign-off).

MIM array
---------

``prim::mimarray`` places equal ``sky130_fd_pr__cap_mim_m3_1`` units on a grid, interleaves the groups along a serpentine path and can surround the active units with one ring of dummies. The units of a group are in parallel. Each unit has its own met3 bottom plate, so the units are placed on a pitch of side + 1.5 um across and side + 2.0 um up, which keeps every MIM edge 1.34 um from the met3 of any other unit (capm.11). Inside every column each group has a met2 track under the units for the bottom plates (via2 in a tab below the unit) and a met4 track over them for the top plates (one MIM contact at the track). The tracks end on met3 buses below the array, two for each group, which are at least 1.5 um from the lowest unit. The dummies form one more group whose two buses are tied to the ring, so each dummy has both plates on RING. The ring is a p ring of 0.5 um around the array and its buses.

The interleave is common-centroid where the units of a group can be placed symmetrically (two groups of two in a 2 x 2 array, tested). For other counts the group centroids differ by a fraction of a pitch.

A unit of C fF is a square of side s with 2.0 s\ :sup:`2` + 0.76 s = C (2.0 fF/um\ :sup:`2` and 0.19 fF/um, the kit's area and fringe figures), rounded to 10 nm. A 0.5 pF unit is 15.62 um (499.8 fF by that formula, 497.4 fF in an ngspice AC run of the kit model at tt), and a 0.25 pF unit is 10.99 um.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - limits
     - meaning
   * - side
     - 15.6
     - 2 um to 30 um
     - unit side
   * - per_group
     - 1
     - 1 to 64
     - units in parallel in each group
   * - groups
     - 1
     - 1 to 8, and 0.5 + (groups + 1) x 1.0 um within side - 0.2 um
     - capacitors in the array
   * - dummies
     - 1
     - 0, 1
     - dummy ring around the active units
   * - columns
     - 0
     - 0 to 16 (0 for a square array)
     - active columns

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - Tg, Bg
     - met3
     - top and bottom plate of group g
   * - RING
     - met1
     - ring and dummies

R_MOS
-----

``prim::rmos`` draws the pseudo-resistor of Figure 3c of the reference: 2 x stack transistors in series on one diffusion, each pair in anti-series with its drains joined and every gate tied to its own source. Only the nodes that meet a gate tie are contacted. The body of every device is the WELL port, an n-well tapped along the chain for type p and a substrate tap for type n. In the bulk-driven pair WELL is the bulk node itself, so the resistance is measured with the terminals and the well at VCM.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - limits
     - meaning
   * - type
     - p
     - p, n
     - pfet_01v8_lvt or nfet_01v8_lvt
   * - w, l
     - 0.42, 4
     - W of 0.42 um or more, L of 0.35 um (p) or 0.15 um (n) or more
     - size of each device
   * - stack
     - 1
     - 1 to 8
     - anti-series pairs in series

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - A, B
     - met1
     - ends of the chain
   * - WELL
     - met1
     - body of every device

The R_MOS of the DDTA must hold 4.5 GOhm at every corner, so that 2/(3 R_MOS) stays below 2 % of the lowest tuned gm. A pfet pair of 0.42/2 does not. On its extracted netlist, with the terminals and well at 0.25 V, it gives 1.67 GOhm at tt 85 C and 2.91 GOhm at ff 27 C (the ``rmos_short`` stretch row), against the 8.9 GOhm that the plan quotes. Two pairs of 0.42/4 in series (``rmos_p_0p42x4_s2``) are used instead. Its resistance on the extracted netlist, from the ``rmos`` bench (both benches from ``make test``, signoff 1.6c, run of 2026-12-24):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - R_MOS 0.42/4 x 2, extracted (GOhm)
     - 292
     - 6500
     - 15.5
     - 21900
     - 7.50
   * - R_MOS 0.42/4 x 2, schematic (GOhm)
     - 292
     - 6500
     - 15.5
     - 21900
     - 7.50
   * - R_MOS 0.42/2, extracted (GOhm)
     - 59.6
     - 1470
     - 2.91
     - 3950
     - 1.67
   * - R_MOS 0.42/2.8 x 2, extracted (GOhm)
     - 187
     - 4380
     - 9.59
     - 13300
     - 5.00

The schematic row is from ``signoff sim signoff/primitives.toml divider settling rmos --schematic`` of 2026-12-25, with the junctions that the proc now writes. The junction leakage sets the resistance where the channel is far off (cold and slow). A schematic without junctions read 30100 GOhm at ss and 877000 GOhm at -20 C (run of 2026-12-24). A cut-off pair is 2900 times more resistive at -20 C than at 85 C, so the bulk of a divider takes seconds to settle when cold (about 7.3 TOhm against 1.6 pF, 12 s).

``rmos_p_0p42x2p8_s2`` is sized at the load rule rather than far above it. Two pairs of 0.42/2.8 give 5.00 GOhm at tt 85 C, 11 % above the 4.5 GOhm rule, against 4.58 GOhm for two pairs of 0.42/2.6 and 5.41 GOhm for two of 0.42/3 (proc-written netlists at tt 85 C). Its row of the table is from ``signoff sim`` of the ``rmos`` bench on this cell (``--corner tt,tt_hot,ff`` and ``--corner ss,tt_cold``, signoff 1.6c, 2026-12-25).

Bulk-driven pair
----------------

``prim::bdpair`` draws two bulk-driven transistors, A and B, each in its own well, and feeds each bulk from an n-input C_B divider with one MIM unit and one R_MOS for every input. The pfet pair is drawn as four n-well islands in the order A B B A with nf/2 fingers in each, which is common-centroid. The nfet pair is drawn as two islands A B, each an isolated p-well in its own deep n-well with nf fingers, so that every driven bulk has one well. It is mirror-symmetric but not common-centroid. Each island carries its bulk tap at its right end and a gate bar with its contact at its left end.

Horizontal met2 rails run under and over the islands (sources below, drains, gates and bulks above) and carry the port labels at their left end. Each node reaches its own rail with a met1 stub and one via1. The R_MOS row sits above the rails. Each R_MOS has A on its input and B and WELL on the bulk of its side, through two met2 bulk lines that are tied to the bulk rails with met3 jumpers. A p guard ring surrounds the islands, the rails and the R_MOS row. The C_B array (one unit for each input, dummy ring, its own p ring) sits above it, aligned at its right end with a field of met4 drops to the right of the R_MOS row, so that its ring stays within a few microns of its buses. Its top plates are the inputs, where the input ports are labelled, and its bottom plates join the bulk of their side. The drops carry every input and both bulks down to met3 input lines over the R_MOS row. The two rings are joined in met1 at the right.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - limits
     - meaning
   * - type
     - p
     - p, n
     - polarity of the pair
   * - w, l
     - 4, 1
     - as for the kit devices
     - finger size
   * - nf
     - 2
     - 1 to 16, even for type p
     - fingers of each side
   * - inputs
     - 3
     - 1 to 4
     - divider inputs of each side
   * - cb
     - 0.5
     - above 0 pF, unit side 2 um to 30 um
     - C_B unit in pF
   * - rmos_w, rmos_l, rmos_stack
     - 0.42, 4, 2
     - as for ``prim::rmos``, type p
     - R_MOS of each input
   * - shared
     - 0
     - 0, 1 (1 needs an even number of fingers on each island)
     - drains at the island ends, every source strip shared by two fingers

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - DA, GA, SA, DB, GB, SB
     - met2
     - drain, gate and source of each side
   * - IA1 .. IAn, IB1 .. IBn
     - met3
     - divider inputs
   * - BA, BB
     - met2
     - bulk of each side
   * - RING
     - met1
     - both guard rings
   * - NW
     - met2
     - deep n-well seals, type n only (tie to VDD)

The ``divider`` bench holds ``bdpair_p_n3_cb0p5`` with its sources at VDD, its gates and drains at VCM and all inputs at VCM, and reports the rise of the bulk above VCM (``bulk_mv``), the in-band gain of one input at 100 Hz (``beta_ac``) and the DC gain of a 10 mV step on that input (``beta_dc``). The rise and the in-band gain are stretch rows of ``signoff/primitives.toml``, and the DC gain is printed only.

The bulk nodes hang on teraohms, so their DC state depends on the solver at ss and at -20 C. The bench therefore prints each DC figure four times, at gmin of 1e-15 and of 1e-18, each from the operating point and from the end of a transient that starts there. The transient runs 400 s, then 1600 s, then 6400 s, until its last quarter moves by less than 0.1 mV. If it still moves after 6400 s, the bench prints 1e6 and -1e6 for both figures, which fails any row. A settled transient is run again over the same length with a maximum step five times smaller, and where the two readings differ by more than 20 mV of bulk rise or 0.004 of DC gain (a tenth of the 200 mV row and of the 0.30 to 0.34 window), the bench prints ``undecided:`` and the same failing values. signoff judges a row at the worst of the values. The solver settings are fixed in the deck:

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - abstol, reltol, vntol
     - 1e-18, 1e-6, 1e-8
     - abstol below the current that 0.1 mV drives through the R_MOS at tt -20 C
   * - itl1, itl2
     - 5000, 5000
     - the operating point of the extracted pair at tt -20 C takes about 2300 Newton iterations
   * - method
     - gear
     - trapezoidal steps ring on the bulk by up to 0.7 mV at -20 C
   * - TMAX
     - a 400th of the transient, then a 2000th
     - set explicitly, as in every transient bench, and the two runs must agree
   * - optran
     - off
     - the state that ngspice's transient fallback leaves is no operating point, so a failed operating point ends the run in error

Figures from ``signoff sim signoff/primitives.toml divider settling`` and the same command with ``--schematic`` (signoff 1.6c, 2026-12-25). The schematic is the proc-written netlist. These figures were taken with abstol 1e-15 and reltol 1e-4 and TMAX of 1 %. With the settings above, the schematic pair reads the same bulk rise at tt (41.92 mV) but has no operating point at ss and tt -20 C, and at ff the bench runs past the 30 minutes that signoff allows a run (``signoff sim signoff/primitives.toml divider settling --schematic`` at each corner, 2026-12-25). Where a cell shows one value, the four readings agree within 1 %.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - bulk rise, extracted (mV)
     - 41.9
     - 122.9 to 123.9
     - 5.4
     - 18.7 to 20.3
     - 82.8
   * - bulk rise, schematic (mV)
     - 41.9
     - 122.8 to 123.9
     - 5.4
     - 18.3 to 19.8
     - 82.8
   * - gain at 100 Hz, extracted
     - 0.303
     - 0.303
     - 0.303
     - 0.303
     - 0.246
   * - gain at 100 Hz, schematic
     - 0.327
     - 0.327
     - 0.326
     - 0.327
     - 0.255
   * - DC gain, extracted
     - 0.142
     - 0.0308 to 0.0382
     - 0.297
     - 0.173 to 0.233
     - 0.086
   * - DC gain, schematic
     - 0.143
     - 0.0315 to 0.0490
     - 0.297
     - 0.185 to 0.239
     - 0.086
   * - gain after 40 ms, extracted
     - 0.250
     - 0.296
     - 0.297
     - 0.302
     - 0.086
   * - gain after 40 ms, schematic
     - 0.261
     - 0.319
     - 0.297
     - 0.327
     - 0.086

The last two rows are from the ``settling`` bench, which steps one input by 10 mV and prints the bulk gain after 40 ms, once, from the operating point. It uses the divider's solver settings. No row uses it. The bulk has not settled after 40 ms at tt, ss and -20 C.

The schematic lacks the wiring capacitance of the bulk, so its in-band gain is up to 8 % higher than the extracted one. Its DC figures follow the extraction, because the junctions now are in both. ``tests/junctions.test`` holds the proc-written pair to the extracted one at tt 85 C, where the bulk rise must agree within 10 mV and the DC gain within 10 % in each of the four readings. Both read 82.8 mV and 0.086 there, while the same netlist stripped of its junctions reads 14.0 mV and 0.254 and fails the test.

The in-band gain is 9 % under 1/3 at every corner because of the bulk's own capacitance. At 85 C the forward-biased source-bulk junction loads the bulk as much as the C_B units do at 100 Hz, and the stretch row of 0.30 to 0.34 is missed there.

With ``shared 1`` each island is drawn as D S D ... S D, so that every source strip lies between two gates and serves two fingers, and the drains take the ends of the island. The order of the islands and the diode devices stay as they are, so the pair remains common-centroid. An island needs an even number of fingers (nf a multiple of four for the pfet pair, even for the nfet pair), and any other count is refused. The kit's pfet model takes the sidewall current only from the perimeter that is not along a gate (ps less W), so an inner source strip of a 4 um finger adds 0.4 um of it against 4.8 um for an end strip. The source junction on each bulk therefore shrinks about tenfold, not twofold. The drains take the end strips instead, which matters only where a drain is held above its bulk.

``bdpair_p_n3_d4x6_sh`` is ``bdpair_p_n3_d4x6`` (the MI-DDA's pair) with shared sources and the R_MOS of ``rmos_p_0p42x2p8_s2``. The source junctions below are summed over the device terminals on SA or SB, and are the same in the proc-written and the extracted netlist:

.. list-table::
   :header-rows: 1

   * - cell
     - source area on each bulk (um2)
     - source perimeter on each bulk (um)
     - of it off the gate edges (um)
     - R_MOS
   * - bdpair_p_n3_d4x6
     - 6.40
     - 35.2
     - 19.2
     - 0.42/4 x 2
   * - bdpair_p_n3_d4x6_sh
     - 3.20
     - 17.6
     - 1.6
     - 0.42/2.8 x 2

With the bulk held at VCM one side draws 38.2 pA at tt 85 C against 371 pA before (proc-written netlists, sources at VDD, gates and drains at VCM). The divider figures below are from ``signoff sim`` of a copy of the configuration whose divider deck holds the 17-port cell with KA and KB at VCM, at ``--corner tt,tt_hot,ff`` and ``--corner ss,tt_cold`` (extracted netlists, signoff 1.6c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - bulk rise, d4x6 (mV)
     - 57.6
     - 144.9 to 146.2
     - 9.77
     - 28.0 to 30.4
     - 105.8
   * - bulk rise, d4x6_sh (mV)
     - 11.6
     - 66.7 to 66.8
     - 0.78
     - 3.4 to 7.6
     - 31.7
   * - DC gain, d4x6
     - 0.109
     - 0.0246 to 0.0291
     - 0.268
     - 0.146 to 0.179
     - 0.061
   * - DC gain, d4x6_sh
     - 0.256
     - 0.0859 to 0.0936
     - 0.335
     - 0.284 to 0.344
     - 0.182
   * - gain at 100 Hz, d4x6
     - 0.271
     - 0.271
     - 0.270
     - 0.269
     - 0.223
   * - gain at 100 Hz, d4x6_sh
     - 0.272
     - 0.271
     - 0.276
     - 0.271
     - 0.240

Most of the gain comes from the shared sources. On the proc-written netlists at tt 85 C, shared sources with the R_MOS of 0.42/4 x 2 give a DC gain of 0.159, and the R_MOS of 0.42/2.8 x 2 without shared sources gives 0.075. At ss the R_MOS is 4.4 TOhm, so even the smaller junction holds the DC gain under 0.1. At ff the DC gain is slightly above 1/3 because a cut-off R_MOS conducts more than in proportion to the voltage across it. Three of them alone on one node give 0.343 for the bench's 10 mV step and 0.334 for a 1 mV step.

Current mirror
--------------

``prim::mirror`` draws a common-centroid current mirror with one drain for every entry of a ratio list. The unit is two fingers that share a drain in the middle, and neighbouring units share their sources, so output k takes 2 r\ :sub:`k` units. The units of half the array are ordered by (j + 0.5)/r\ :sub:`k` for j = 0 .. r\ :sub:`k` - 1, which spreads every output along the row ({1 1 2} gives 2 0 1 2). With two rows the second row is the first one reversed, which is point-symmetric about the centre. With one row the reversed half follows the first. Either way every output has its centroid at the centre of the array, in x and in y, for any ratio list.

Every row ends in ``dummies`` dummy fingers on the same diffusion at both ends. Their gates and both their diffusion ends are tied to S through poly contacts and an li strap under the row, so they are off and carry no current. With ``cascode`` above zero every finger is a self-cascode: a bottom device of L = cascode next to the source and a top device of L = l next to the drain, with an uncontacted diffusion node between them. All active gates join one poly bar over the row, contacted at its left end.

Each row has its drain, G and WELL rails in met2 above it and its S rail below. A second row sits over the rails of the first with rails of its own, and like nets of the two rows are joined by met3 at the left end. The labels are on the rails of the first row. The body is tapped at the right end of every row and by a tap strip under it, which keeps all diffusion within the 15 um latch-up distance of a tap on the long cascode rows. A pfet mirror has one n-well over both rows. An nfet mirror sits in the substrate with p taps.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - limits
     - meaning
   * - type
     - p
     - p, n
     - pfet_01v8_lvt or nfet_01v8_lvt
   * - w, l
     - 1, 1
     - as for the kit devices
     - finger size (top device with a cascode)
   * - ratios
     - {1 1}
     - two or more entries, each 1 to 16
     - units of each drain, the input first
   * - dummies
     - 1
     - 1 to 4
     - dummy fingers at each end of every row
   * - cascode
     - 0
     - 0, or an L within the kit's limits
     - L of the self-cascode bottom device
   * - rows
     - 2
     - 1, 2
     - rows of units

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - D0 .. Dn-1
     - met2
     - drain of each entry, D0 the input (tied to G outside the cell)
   * - G
     - met2
     - every active gate
   * - S
     - met2
     - sources and every dummy
   * - WELL
     - met2
     - n-well tap (type p) or substrate tap (type n)

The subcircuit repeats one instance for every drawn transistor, dummies included, so an output of ratio r has 4r transistors (8r with a cascode). signoff's lvs combines parallel fingers and leaves out, on both sides, the dummies whose terminals all sit on S, so for them it checks only that they are shorted. Cascode dummies carry an internal node and are compared in full. A copy of a sweep cell whose subcircuit had one drain moved to another net, and one whose subcircuit had one L changed, both failed lvs.

Sweep
-----

Every point is a cell of ``signoff/primitives.toml``. The verdicts are those of ``make test`` (signoff 1.6c, run of 2026-12-24), whose last line was ``SIGNOFF OPEN``, open only for the lvs of the ring cells. The last column is the verdict of ``make check-rings`` in the same run. The rows of ``rmos_p_0p42x2p8_s2``, ``bdpair_p_n3_d4x6`` and ``bdpair_p_n3_d4x6_sh`` are from ``signoff run signoff/primitives.toml --only drc,lvs,pex`` (signoff 1.6c, 2026-12-25, ``SIGNOFF PARTIAL``, open only for the lvs of the ring cells) and ``make check-rings`` of the same day.

.. list-table::
   :header-rows: 1

   * - cell
     - parameters
     - area (um2)
     - drc
     - lvs
     - pex
     - rings
   * - guardring_p_10x10
     - p, 10 x 10, ring 0.5, pitch 0.5
     - 127
     - pass
     - open (tool), stand-in match
     - pass
     - clean
   * - guardring_n_20x8
     - n, 20 x 8, ring 0.42, pitch 0.4
     - 195
     - pass
     - open (tool), stand-in match
     - pass
     - clean
   * - guardring_n_dnw_12x12
     - n with deep n-well, 12 x 12, ring 0.5, pitch 0.6
     - 178
     - pass
     - open (tool), stand-in match
     - pass
     - clean
   * - guardring_p_1x1
     - p, 1 x 1, ring 0.42, pitch 0.4 (smallest)
     - 4.4
     - pass
     - open (tool), stand-in match
     - pass
     - clean
   * - guardring_p_240x200
     - p, 240 x 200, ring 0.5, pitch 0.5 (around the C1 and C2 array)
     - 48552
     - pass
     - open (tool), stand-in match
     - pass
     - clean
   * - rmos_p_0p42x0p35_s1
     - p, 0.42/0.35, one pair
     - 6.0
     - pass
     - pass
     - pass
     - clean
   * - rmos_p_0p42x2_s1
     - p, 0.42/2, one pair
     - 15.4
     - pass
     - pass
     - pass
     - clean
   * - rmos_p_0p42x4_s2
     - p, 0.42/4, two pairs (the DDTA's)
     - 51.3
     - pass
     - pass
     - pass
     - clean
   * - rmos_p_0p42x2p8_s2
     - p, 0.42/2.8, two pairs (at the load rule)
     - 37.8
     - pass
     - pass
     - pass
     - clean
   * - rmos_n_0p42x0p15_s1
     - n, 0.42/0.15, one pair
     - 4.2
     - pass
     - pass
     - pass
     - clean
   * - rmos_n_0p42x4_s2
     - n, 0.42/4, two pairs
     - 46.8
     - pass
     - pass
     - pass
     - clean
   * - rmos_p_1x8_s4
     - p, 1/8, four pairs
     - 230
     - pass
     - pass
     - pass
     - clean
   * - mimarray_1x1_d
     - one 15.6 um unit, dummy ring
     - 3394
     - pass
     - pass
     - pass
     - clean
   * - mimarray_2x3_d
     - two groups of three 15.6 um units in 2 x 3, dummy ring
     - 7234
     - pass
     - pass
     - pass
     - clean
   * - mimarray_2x2
     - two groups of two 11 um units, no dummies
     - 1064
     - pass
     - pass
     - pass
     - clean
   * - mimarray_1x2_3um
     - one group of two 3 um units, dummy ring
     - 518
     - pass
     - pass
     - pass
     - clean
   * - mimarray_2x40_d
     - two groups of forty 15.6 um units in 8 x 10, dummy ring (C1 and C2 of 20 pF)
     - 38998
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n3_cb0p5
     - p, 4/1, nf 2, three inputs, 0.5 pF, R_MOS 0.42/4 x 2
     - 15805
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n2_cb0p25
     - p, 2/0.5, nf 4, two inputs, 0.25 pF, R_MOS 0.42/0.35
     - 4982
     - pass
     - pass
     - pass
     - clean
   * - bdpair_n_n2_cb0p25
     - n, 2/0.5, nf 2, two inputs, 0.25 pF, R_MOS 0.42/4 x 2
     - 8902
     - pass
     - pass
     - pass
     - clean
   * - bdpair_n_n3_cb0p5
     - n, 4/1, nf 2, three inputs, 0.5 pF, R_MOS 0.42/4 x 2
     - 16444
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n1_l0p35
     - p, 0.42/0.35, nf 2, one input, 0.1 pF, R_MOS 0.42/4 x 2
     - 3484
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n4_l4
     - p, 8/4, nf 4, four inputs, 0.5 pF, R_MOS 0.42/4 x 2
     - 22398
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n3_d4x6
     - p, 4/6, nf 4 with diode devices, three inputs, 0.5 pF, R_MOS 0.42/4 x 2 (the MI-DDA's)
     - 16023
     - pass
     - pass
     - pass
     - clean
   * - bdpair_p_n3_d4x6_sh
     - as bdpair_p_n3_d4x6 with shared sources, R_MOS 0.42/2.8 x 2
     - 12638
     - pass
     - pass
     - pass
     - clean
   * - mirror_p_1x1_l1
     - p, 2/1, 1:1
     - 306
     - pass
     - pass
     - pass
     - clean
   * - mirror_n_1x3_l0p15
     - n, 1/0.15, 1:3
     - 225
     - pass
     - pass
     - pass
     - clean
   * - mirror_p_112_l0p35
     - p, 1/0.35, 1:1:2, two dummies
     - 328
     - pass
     - pass
     - pass
     - clean
   * - mirror_n_1x1x1_sc8
     - n, 1/1 over 1/8 self-cascode, 1:1:1
     - 1556
     - pass
     - pass
     - pass
     - clean
   * - mirror_p_11111_sc4
     - p, 2/1 over 2/4 self-cascode, 1:1:1:1:1, one row
     - 1468
     - pass
     - pass
     - pass
     - clean

Guard-ring rule
---------------

Every MIM array and every bulk-driven pair carries its own closed tap ring. ``rules/guard_rings.tcl`` checks this on a layout without relying on anything that the ring's generator draws. ``make check-rings`` runs it under Magic on the GDS of every built layout (the primitive sweep today) with the cell's SPICE netlist beside it, one Magic run for each layout, and prints one line for each finding. The target fails on any finding and on any layout that gives no verdict.

The script reads the GDS, flattens the cell, saves it and extracts it. It then works on the saved shapes and the extraction.

.. list-table::
   :header-rows: 1

   * - object
     - how it is found
   * - MIM unit
     - a connected shape of capm and its contacts
   * - MIM array
     - units that lie within 3 um of each other
   * - bulk-driven well
     - the n-well (pfet) or deep n-well (nfet) under a transistor of the extraction whose bulk net is a signal
   * - closed tap ring
     - a connected shape of p+ or n+ tap diffusion, contacts included, that encloses a free region

A bulk net is a signal unless it is named VDD, VSS, VPWR, VGND, VPB, VNB, VSUBS, GND, VCC, AVDD, AVSS, DVDD, DVSS or WELL (in any case, after the last ``/`` of a hierarchical name). The primitives name their well ports WELL for this reason. An unnamed net is a signal.

Each array and each well is matched to the smallest free region of a ring that holds it whole. A ring whose region holds a well only partly, such as the n+ seal over the edge of a deep n-well, does not count for that well. The rule then reports:

- an array or well that no closed ring holds (``has no closed tap ring``),
- an array or well whose innermost ring also holds an array, or another kind of object, so that a ring around a larger cell never counts for an array or well inside it (``has no ring of its own``),
- wells of more than two bulk nets under one ring, which is more than the two sides of one pair,
- a ring whose free region reaches more than 25 um beyond the objects it holds, on any side (the widest bus field of the procs leaves 21 um),
- a count of MIM units that differs between the drawn shapes, the extraction and the netlist, or a count of transistors with a signal bulk that differs between the extraction and the netlist.

A missing or truncated GDS (its records are walked from HEADER to ENDLIB), a GDS without the cell of its file name, a cell with no shapes, a missing or unreadable netlist or extraction, and an unreadable line all end the run with an error, because Magic loads a missing file as an empty cell without one. An array ring may hold cells that carry their own rings, which is how the DDTA transistors sit under the C1 and C2 array.

The rule does not check the ring's strap, its contacts or the net it is tied to, nor the well tie of a supply-named bulk. It does not tell two pairs apart whose wells carry only two bulk nets between them, and it takes a well tied to a signal-named net as bulk-driven even where nothing drives it.

The planted fault ``ring_deleted`` (``tests/faults/ring_deleted.patch``, a ``[[fault]]`` of ``signoff/primitives.toml``) draws every bulk-driven pair without its ring, and ``make check-rings`` must then print ``has no closed tap ring``.

Sign-off
--------

``signoff/primitives.toml`` lists every sweep point, includes the locked corner set and holds the DDTA's R_MOS to at least 4.5 GOhm at every corner. signoff's lvs fails a cell whose schematic holds no device, and netgen reports such a cell as not checked, so the five ring cells stand open under a ``tool:`` row of ``signoff/pending``. ``make check-ring-lvs`` stands in for them. It extracts each ring cell with Magic and fails unless the extracted ports equal the subcircuit's, neither side holds a device, and every net but the substrate is a port or an empty well. It does not check that the ring is closed, which is the guard-ring rule's task.

The tests in ``tests/prims.test`` and ``tests/mim.test`` refuse a parameter just past each limit, compare the C_B unit with the hand formula and with an ngspice run of the kit model, check the R_MOS chain and the divider netlist, and check that the sweep and the configuration list the same cells. ``tests/ring_lvs.test`` runs the stand-in on the cases in ``tests/cases/ring_lvs``. ``tests/build.test`` checks that a port label with no metal under it stops the build. ``tests/mirror.test`` checks the mirror's placement (every output's centroid at the array's centre for several ratio lists in both row settings), its transistor count and terminals, and its limits. ``tests/benches.test`` runs the ``rmos``, ``divider`` and ``settling`` decks on ideal stand-ins of their cells with known answers (10 GOhm, an in-band gain of 0.5 on the larger input, a DC gain of 1/3 and no bulk rise in each of the four readings, and the step decayed by exp(-40 ms / 1.33 s) from 0.5 toward 1/3). Further stand-ins move the bulk reading by 0.099 mV and by 0.101 mV in the last quarter of the first transient, and by 1 mV just before and just inside the last quarter of 6400 s, and one has a node without a DC path, whose missing operating point must end both decks in error with no figure. ``tests/junctions.test`` extracts nine of the cells with ``signoff extract`` into its own folder, checks that every device of the proc-written netlists carries the junctions that Magic extracts (devices with drain and source on one net aside), runs the divider bench at tt 85 C on the proc-written, stripped and extracted ``bdpair_p_n3_cb0p5`` and ``bdpair_p_n3_d4x6_sh`` (the latter with its diode nodes at VCM), and tests its comparison with a gap just past each limit, the worst gap first and last, and missing, garbled, short and failed logs. ``tests/bdpair_shared.test`` holds every earlier pair sweep point to its SPICE, junctions included, and to its drawing as they were before ``shared`` existed (``tests/cases/bdpair_shared``), and checks the ports, junctions and refusals of the shared variant.

``tests/guard_rings.test`` draws the layouts of ``tests/cases/rings`` under Magic and runs the rule on each, and tests its shape, netlist and stream readers without Magic. The cases and what the rule gives for each:

.. list-table::
   :header-rows: 1

   * - case
     - layout
     - result
   * - every sweep cell
     - the built primitives (``make check-rings``)
     - clean
   * - ring_deleted
     - ``mimarray_2x3_d`` with its tap erased
     - no closed tap ring
   * - mim_noring
     - two MIM units drawn without a ring
     - no closed tap ring
   * - nmos_dnw_noring
     - two nfets, each in a deep n-well with its n+ seal, no p ring
     - no closed tap ring for each well
   * - ring_open
     - ``mimarray_1x1_d`` with 1 um of one side of its ring cut
     - no closed tap ring
   * - pmos_vdd
     - a pfet whose well tap is VDD, no ring
     - clean
   * - pmos_signal
     - the same pfet with its well tap named BA
     - no closed tap ring
   * - nested_ok_a, nested_ok_b
     - a pfet with its own ring under a MIM array inside the array's ring, drawn in either order
     - clean
   * - nested_pair_noring
     - the same pfet without its own ring
     - no ring of its own, for the array and the well
   * - pair_ring
     - two pfets of two bulk nets in one ring
     - clean
   * - three_nets
     - three pfets of three bulk nets in one ring
     - more bulk nets than one pair
   * - mim_gap_25p0, mim_gap_25p1
     - one unit with its ring 25.0 um and 25.1 um away
     - clean, more than 25.00 um
   * - mim_apart_3p0, mim_apart_3p1
     - two units 3.0 um and 3.1 um apart in one ring
     - clean (one array), no ring of its own (two arrays)
   * - mim_count
     - one unit drawn, two in the netlist
     - count differs
   * - empty
     - a cell with no shapes
     - error
   * - (made by the test)
     - a missing GDS, a GDS cut in half, a GDS without its netlist, a netlist cut inside its subcircuit
     - error
