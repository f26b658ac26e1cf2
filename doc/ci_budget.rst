CI budget
=========

``.ci/run`` calls ``make test`` and then prints ``signoff/pending``. CI must end within 60 minutes, and the target is 45 minutes on two cores. The times below were measured on 2026-12-24 on this machine, each stage run alone from an empty ``build/`` under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - time on two cores
   * - primitive layouts and netlists (13 cells)
     - ``make layout``
     - 0.9 s
   * - tcltest suites (43 cases, Magic and ngspice runs included)
     - ``make unit``
     - 7.8 s
   * - ring LVS stand-in (3 cells)
     - ``make check-ring-lvs``
     - 0.4 s
   * - ``signoff run signoff/primitives.toml`` (drc, lvs and pex of 13 cells, 3 benches at 5 corners)
     - ``make signoff-all``
     - 9.9 s
   * - all of ``make test`` on eight cores
     - ``make test``
     - 14 s

The primitives take under 30 s of the 45 minutes. The plan's estimate for the finished biquad is 90 to 107 CPU minutes, most of it in about 50 transients, so about 44 minutes of the two-core target remain for the DDTA and biquad benches, the four RC extractions and the six fault builds. The primitive sweep will grow with the mirror and the full sweeps, at about 1 s of drc, lvs and pex per cell, and the MIM-heavy cells take longer to extract as they grow (Magic's resistance extraction takes 2 to 3 minutes for 256 MIM units).
