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

The biquad's op, dc, ac, cm and tune benches (2026-12-25) take one transient op of 60 s for each operating point, about 5 s to 15 s of CPU at 0.5 V, and up to 30 s at 0.45 V. Run one corner at a time beside each other on eight cores, the op bench took about 2 minutes a corner, dc 3 to 5 minutes (six holds of 20 s), ac and cm 2 to 4 minutes, and tune 2 to 4 minutes, except tune at tt 85 C, whose transient op at ISET sqrt(10) had not finished after 25 minutes (``signoff sim signoff/biquad.toml``, 2026-12-25). The two-core time of ``make test`` with the biquad is not measured yet, and the clean-clone ``.ci/run`` of commit c9b9ab5 had not finished when these figures were written.

