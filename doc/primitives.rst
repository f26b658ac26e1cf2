Layout primitives
=================

Every primitive is a Tcl proc in the ``prim`` namespace that checks its parameters, returns a drawing script for Magic and the matching SPICE subcircuit, both from the same parameters. ``prims/build.tcl`` runs under Magic in batch mode, draws every point of ``prims/sweep.tcl`` as its own top cell and writes ``build/prims/CELL.mag`` and ``build/prims/CELL.spice``. No kit cell or device generator is used. Every shape is painted by the procs, and ports are labelled on metal in the top cell. A proc that is given a parameter outside its limits stops with an error that names the parameter, and the build fails.

Coordinates are in microns and are snapped to the 5 nm grid. A subcircuit never carries ``m=``. Parallel devices and units are written as repeated instances.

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
     - 322
     - 30100
     - 15.6
     - 877000
     - 7.48
   * - R_MOS 0.42/2, extracted (GOhm)
     - 59.6
     - 1470
     - 2.91
     - 3950
     - 1.67

The schematic row is from ``signoff sim signoff/primitives.toml rmos --schematic`` of the same day. The extracted netlist carries the drawn junction areas, whose leakage sets the resistance where the channel is far off (cold and slow), so it is 4 to 40 times lower there. A cut-off pair is 2900 times more resistive at -20 C than at 85 C, so the bulk of a divider takes seconds to settle when cold (about 7.3 TOhm against 1.6 pF, 12 s).

Bulk-driven pair
----------------

``prim::bdpair`` draws two bulk-driven transistors, A and B, each in its own well, and feeds each bulk from an n-input C_B divider with one MIM unit and one R_MOS for every input. The pfet pair is drawn as four n-well islands in the order A B B A with nf/2 fingers in each, which is common-centroid. The nfet pair is drawn as two islands A B, each an isolated p-well in its own deep n-well with nf fingers, so that every driven bulk has one well. It is mirror-symmetric but not common-centroid. Each island carries its bulk tap at its right end and a gate bar with its contact at its left end.

Horizontal met2 rails run under and over the islands (sources below, drains, gates and bulks above) and carry the port labels at their left end. Each node reaches its own rail with a met1 stub and one via1. The R_MOS row sits above the rails. Each R_MOS has A on its input and B and WELL on the bulk of its side, through two met2 bulk lines that are tied to the bulk rails with met3 jumpers. A p guard ring surrounds the islands, the rails and the R_MOS row. The C_B array (one unit for each input, dummy ring, its own p ring) sits above it. Its top plates are the inputs, where the input ports are labelled, and its bottom plates join the bulk of their side. Met4 drops at the right of the array carry every input and both bulks down to met3 input lines over the R_MOS row. The two rings are joined in met1.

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

The ``divider`` bench holds ``bdpair_p_n3_cb0p5`` with its sources at VDD, its gates and drains at VCM and all inputs at VCM, and reports the rise of the bulk above VCM, the in-band gain of one input at 100 Hz and the DC gain of a 10 mV step on that input. The rise and the in-band gain are stretch rows of ``signoff/primitives.toml``, and the DC gain is printed only. Figures on the extracted netlist (signoff 1.6c, run of 2026-12-24):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - tt -20 C
     - tt 85 C
   * - bulk rise (mV)
     - 41.9
     - 122.9
     - 5.4
     - 19.2
     - 82.8
   * - gain at 100 Hz
     - 0.303
     - 0.303
     - 0.303
     - 0.303
     - 0.248
   * - DC gain
     - 0.142
     - 0.031
     - 0.297
     - 0.217
     - 0.086

The ``settling`` bench steps one input by 10 mV and prints the bulk gain after 40 ms. No row uses it, and it is run with ``signoff sim signoff/primitives.toml settling``. It gave 0.251, 0.296, 0.297, 0.303 and 0.086 at the five corners in the order above (2026-12-24), so the bulk has not settled after 40 ms at tt, ss and -20 C.

The in-band gain is 9 % under 1/3 at every corner because of the bulk's own capacitance. At 85 C the forward-biased source-bulk junction loads the bulk as much as the C_B units do at 100 Hz, and the stretch row of 0.30 to 0.34 is missed there.

Sweep
-----

Every point is a cell of ``signoff/primitives.toml``. The verdicts are those of ``make test`` (signoff 1.6c, run of 2026-12-24), whose last line was ``SIGNOFF OPEN``, open only for the lvs of the ring cells.

.. list-table::
   :header-rows: 1

   * - cell
     - parameters
     - area (um2)
     - drc
     - lvs
     - pex
   * - guardring_p_10x10
     - p, 10 x 10, ring 0.5, pitch 0.5
     - 127
     - pass
     - open (tool), stand-in match
     - pass
   * - guardring_n_20x8
     - n, 20 x 8, ring 0.42, pitch 0.4
     - 195
     - pass
     - open (tool), stand-in match
     - pass
   * - guardring_n_dnw_12x12
     - n with deep n-well, 12 x 12, ring 0.5, pitch 0.6
     - 178
     - pass
     - open (tool), stand-in match
     - pass
   * - rmos_p_0p42x0p35_s1
     - p, 0.42/0.35, one pair
     - 6.0
     - pass
     - pass
     - pass
   * - rmos_p_0p42x2_s1
     - p, 0.42/2, one pair
     - 15.4
     - pass
     - pass
     - pass
   * - rmos_p_0p42x4_s2
     - p, 0.42/4, two pairs (the DDTA's)
     - 51.3
     - pass
     - pass
     - pass
   * - rmos_n_0p42x0p15_s1
     - n, 0.42/0.15, one pair
     - 4.2
     - pass
     - pass
     - pass
   * - mimarray_1x1_d
     - one 15.6 um unit, dummy ring
     - 3394
     - pass
     - pass
     - pass
   * - mimarray_2x3_d
     - two groups of three 15.6 um units in 2 x 3, dummy ring
     - 7234
     - pass
     - pass
     - pass
   * - mimarray_2x2
     - two groups of two 11 um units, no dummies
     - 1064
     - pass
     - pass
     - pass
   * - bdpair_p_n3_cb0p5
     - p, 4/1, nf 2, three inputs, 0.5 pF, R_MOS 0.42/4 x 2
     - 15805
     - pass
     - pass
     - pass
   * - bdpair_p_n2_cb0p25
     - p, 2/0.5, nf 4, two inputs, 0.25 pF, R_MOS 0.42/0.35
     - 5742
     - pass
     - pass
     - pass
   * - bdpair_n_n2_cb0p25
     - n, 2/0.5, nf 2, two inputs, 0.25 pF, R_MOS 0.42/4 x 2
     - 8902
     - pass
     - pass
     - pass

Sign-off
--------

``signoff/primitives.toml`` lists every sweep point, includes the locked corner set and holds the DDTA's R_MOS to at least 4.5 GOhm at every corner. signoff's lvs fails a cell whose schematic holds no device, and netgen reports such a cell as not checked, so the three ring cells stand open under a ``tool:`` row of ``signoff/pending``. ``make check-ring-lvs`` stands in for them. It extracts each ring cell with Magic and fails unless the extracted ports equal the subcircuit's, neither side holds a device, and every net but the substrate is a port or an empty well. It does not check that the ring is closed, which is the guard-ring rule's task.

The tests in ``tests/prims.test`` and ``tests/mim.test`` refuse a parameter just past each limit, compare the C_B unit with the hand formula and with an ngspice run of the kit model, check the R_MOS chain and the divider netlist, and check that the sweep and the configuration list the same cells. ``tests/ring_lvs.test`` runs the stand-in on the cases in ``tests/cases/ring_lvs``. ``tests/build.test`` checks that a port label with no metal under it stops the build. ``tests/benches.test`` runs the ``rmos`` and ``divider`` decks on ideal stand-ins of their cells with known answers (10 GOhm, an in-band gain of 0.5 on the larger input, a DC gain of 1/3, no bulk rise, and the step decayed by exp(-40 ms / 1.33 s) from 0.5 toward 1/3).
