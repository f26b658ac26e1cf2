CI budget
=========

``.ci/run`` calls ``make test`` and then prints ``signoff/pending``. CI must end within 60 minutes, and the target is 45 minutes on two cores. The times below were measured on 2026-12-25 on this machine with ``JOBS=2``, the stages run one after another in a clean clone from an empty ``build/`` under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - time on two cores
   * - primitive layouts, GDS and netlists (28 cells) and the MI-DDA netlist from xschem
     - ``make layout``
     - 1.9 s
   * - tcltest suites (359 cases, Magic, ngspice, xschem and ``signoff sim`` runs included)
     - ``make unit``
     - 62.8 s
   * - sizing script (14 runs of the MI-DDA schematic and the MO-TA stage) and topology study (114 AC runs), compared with the committed files
     - ``make check-design``
     - 82.6 s
   * - ring LVS stand-in (5 cells)
     - ``make check-ring-lvs``
     - 0.4 s
   * - guard-ring rule (28 layouts)
     - ``make check-rings``
     - 6.6 s
   * - ``signoff run signoff/primitives.toml`` (drc, lvs and pex of 28 cells, 3 benches at 5 corners, the ring_deleted fault) and ``signoff run signoff/ddta.toml`` (6 benches at 5 corners on the MI-DDA schematic, 40 mismatch samples at tt and tt 85 C)
     - ``make signoff-all``
     - 357.2 s, of which the DDTA's spec group took 324 s

The stages take about 512 s of the 45 minutes. The DDTA's benches take most of it: every DC figure is read at two solver settings and from two starting points at every corner, and the held transients at ss and tt -20 C run for up to 1280 s of simulated time each. The whole ``.ci/run`` in a clean clone with an empty HOME took 325 s for ``make test`` on six cores. The plan's estimate for the finished biquad is 90 to 107 CPU minutes, most of it in about 50 transients, so about 36 minutes of the two-core target remain for the DDTA variants, the biquad benches, the four RC extractions and the six fault builds. Each fault copies the project and its build, so a fault's time grows with the build. MIM-heavy cells take longer to extract as they grow (Magic's resistance extraction takes 2 to 3 minutes for 256 MIM units), while the 120-unit ``mimarray_2x40_d`` passes drc, lvs and pex within the times above.

The MI-DDA's DC-path change (2026-12-25) added the peak, pull and linearity benches, abstol 1e-18 A and the second time step of every held figure. A clean clone of main with an empty HOME then took 814 s for ``make test`` on eight cores, of which the DDTA's spec group took 528 s and the primitives' configuration 10 s of spec (``.ci/run``, 2026-12-25). On two cores (``taskset -c 0,1``, ``JOBS=2``, clean clone, empty HOME) ``make test`` took 1270 s, of which the DDTA's spec group took 887 s, so about 21 of the 45 minutes are used.

The MO-TA and the four DDTA variants (2026-12-25) added four op benches, four gm benches and the two Z-loop benches at five corners, the real MO-TA in every sizing deck, and three tcltest suites. A clean clone with an empty HOME took 1158 s for ``make test`` on six cores (``taskset -c 2-7``, ``JOBS=6``), of which the DDTA's spec group took 672 s. On two cores (``taskset -c 0,1``, ``JOBS=2``) it took 2152 s, of which the DDTA's spec group took 1525 s and the primitives' spec group 25 s, so about 36 of the 45 minutes are used (``.ci/run`` of commit 0fef185). The variants' op benches hold the MI-DDA's DC state as the MI-DDA's own op bench does, and most of the growth is their held transients at ss and tt -20 C. About 9 minutes of the two-core target remain for the biquad, its extractions and its faults, so the biquad's benches will need the coherent windows and shortened holds that finding 8 names, or CI moves nearer its 60-minute limit.

The biquad's op, dc, ac, cm and tune benches (2026-12-25) take one transient op of 60 s for each operating point. At first the tune bench's transient op at ISET sqrt(10) and tt 85 C crept for 19 minutes; at reltol 1e-3 it takes about 1 minute (doc/biquad.rst). The m1_over_one_gain copy oscillates, so the dc bench now looks for a swing in its first 50 ms and seeks no operating point of a swinging filter, which ends each of its five runs in about 2 minutes.

On two cores (``taskset -c 0,1``, ``JOBS=2``, clean clone of commit 8473282, empty HOME) ``.ci/run`` passed and ``make test`` took 3373 s:

.. list-table::
   :header-rows: 1

   * - stage
     - time on two cores
   * - layouts, netlists, tcltest suites (565 cases), ``make check-design``, ring checks
     - about 430 s
   * - ``signoff run signoff/biquad.toml``: spec group (op, dc, ac and tune at five corners, op, dc and ac again at 0.45 V)
     - 1209 s
   * - ``signoff run signoff/biquad.toml``: faults group (m1_over_one_gain: copy, ``make layout``, five dc runs)
     - 252 s
   * - ``signoff run signoff/ddta.toml``: spec group
     - 1372 s
   * - ``signoff run signoff/primitives.toml``: drc, lvs, pex, spec, faults
     - about 110 s

That is 56 minutes against the 45-minute target and 4 minutes inside the 60-minute limit, so ``tests:finding8_ci_budget`` stays open. The biquad's runs add up to 2371 s of CPU: dc 1080 s, ac 710 s, op 439 s and tune 142 s. Each transient op takes about 6500 time points at every corner, and their cost is the Newton iterations per point: 2.9 at ss, 6.3 at tt and 18.7 at ff 0.45 V, where the op, dc and ac runs take two to five times as long as at the other corners. Neither vntol 1e-6 nor abstol 1e-17 lowers that count, a 100 ms optran step is no faster and lands tt -20 C at gmin 1e-18 in another state (471 nA, least slack 0 UT), and reltol 1e-3 did not shorten the ac runs. A 20 s transient op in the ac bench reads f0 within 0.07 % and Q within 0.3 % of the 60 s one at tt, ss, tt -20 C and two 0.45 V corners and takes about 40 % less, a lever not yet taken (probe decks of 2026-12-25). The large-signal and statistical benches still to come must bring their own savings.
