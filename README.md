# Susurra

Susurra is a 0.5 V bulk-driven universal biquad for low-frequency sensor front ends on SKY130A. Four multiple-input/output differential difference transconductance amplifiers (MIMO-DDTA) and two grounded MIM capacitors realise the mixed-mode filter of "0.5-V 281-nW Versatile Mixed-Mode Filter Using Multiple-Input/Output Differential Difference Transconductance Amplifiers" (Sections 2 and 3). The blocks are drawn from a small library of parameterised layout primitives, each signed off on its own. A brown-out detector for the same rail is built from the same primitives.

Every layout and netlist is generated from the sources in this repository. Nothing under `build/` is committed.

## Setting up

| command | does |
| --- | --- |
| `make` | builds every layout and netlist from source and runs `signoff run` on the primitive sweep |
| `make test` | runs the project's own tests (tcltest, the design files' check, the ring LVS stand-in, the guard-ring rule), then `signoff run` on every configuration in `signoff/`; a failed tcltest case that stands as a `tests:NAME` row of `signoff/pending` is printed as a listed miss and does not fail the run |
| `make layout` | builds layouts and netlists only, without sign-off |
| `make netlists` | xschem in batch mode writes `build/xschem/midda.spice` from `xschem/midda.sch`, `build/xschem/ddta1.spice` to `ddta4.spice` from the DDTA variants and `build/xschem/biquad.spice` from the biquad, with the primitives' subcircuits appended |
| `make benches` | netlists the biquad testbenches `xschem/biquad_*_tb.sch` into the committed decks `benches/biquad_*.sp` (`tests/biquad.test` holds them current) |
| `make check-ring-lvs` | Magic extraction of every guard-ring cell against its subcircuit |
| `make check-rings` | the guard-ring rule (`rules/guard_rings.tcl`) on the GDS of every built layout |
| `make sizing` | the sizing script: operating points of the MI-DDA and the MO-TA schematics at every corner, ISET, trims and per-corner predictions into `design/predictions.csv` |
| `make topology` | the topology study with ideal DDTA models into `design/topology.csv` |
| `make check-design` | fails when either committed file differs from what its generator writes (`tests/ddta_generator.test` does the same for the DDTA variants' schematics and symbols) |

The build needs Magic 8.3, netgen 1.5, ngspice 45, xschem 3.4, tclsh 8.6 with tcllib and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the system packages it calls and runs `make test`. Every package that the plan names is served by the registries this project reaches, so none is replaced.

## Sign-off

The project needs the `signoff` command, which judges what the project has built: DRC with the kit's KLayout deck and Magic's full rules, LVS with sizes, parasitic extraction, and the specification's benches at every corner on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, which is not a sign-off.

The limits in `signoff/*.limits.toml` and the pending list are copies of the project's locked files, taken with `rsync -rl --exclude pending ../shared/lock/ .`. The project's `signoff/pending` may only drop or narrow the locked rows, or add rows whose reason starts with `tool:`.

## Layout of the repository

| path | contents |
| --- | --- |
| `prims/` | Tcl procs of the primitives, their sweep table and the build script |
| `benches/` | ngspice decks of the sign-off benches (`bdpair_*`, `rmos_*` for the primitives, `ddta_*` for the MI-DDA, `ddta1_*` to `ddta4_*` for the DDTA variants with the control parts they include, `cell_op.inc` and `cell_gm.inc`, `biquad_*` for the biquad, netlisted from xschem, with their control parts `biquad_*.inc`), the slack lists, hold and two-step rule they include (`dda_slack.inc`, `ta_slack.inc`, `hold.inc`, `decide.inc`) and their post scripts (`ddta.tcl`, `thd.tcl`, `biquad.tcl`) |
| `rules/` | layout check scripts run under Magic |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | tcltest suites, `cases/` (own inputs), `fixtures/` (taken from elsewhere), `faults/` (planted faults) |
| `doc/` | reference manual |
| `design/` | design table, sizing script, topology study and their generated results |
| `xschem/` | the MI-DDA schematic and symbol, the MO-TA and DDTA variants (`mota1` to `mota4`, `ddta1` to `ddta4`) and the biquad, all written by `xschem/ddta.tcl` from `design/table.tcl`, the biquad testbenches, the pair and mirror primitives' symbols, `xschemrc`, `benchrc` and the netlist script |
| `layout/`, `speccheck/`, `models/`, `lef/` | the DDTA and biquad layouts and the detector, still to come |
