SHELL = /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
RING_LAYOUTS = $(wildcard build/prims/*.gds)

.PHONY: all layout prims test unit check-ring-lvs check-rings ring-verdicts signoff signoff-all clean \
	sizing topology check-design netlists benches

all: layout signoff

layout: prims netlists

prims: build/prims/.built

build/prims/.built: $(wildcard prims/*.tcl)
	rm -rf build/prims build/run/prims
	mkdir -p build/run/prims
	cd build/run/prims && PRIM_DIR=$(CURDIR)/build/prims $(MAGIC) $(CURDIR)/prims/build.tcl > build.out 2>&1 || { tail -20 build.out; exit 1; }
	grep '^built ' build/run/prims/build.out | wc -l | xargs echo cells built:
	touch $@

# stand-in for signoff's lvs on the device-free ring cells
check-ring-lvs: prims
	rm -rf build/run/ring_lvs
	RING_CELLS="$$(cat build/prims/guardring.list)" RING_DIR=build/prims RING_WORK=build/run/ring_lvs \
	    $(MAGIC) rules/ring_lvs.tcl 2>&1 | grep '^ring-lvs' ; exit $${PIPESTATUS[0]}

# guard-ring rule on every built layout, one Magic run each
check-rings: layout
	@rm -rf build/run/guard_rings
	@$(MAKE) --no-print-directory -j$(JOBS) ring-verdicts
	@status=0; count=0; \
	for out in build/run/guard_rings/*.out; do \
	    [ -e "$$out" ] || break; \
	    count=$$((count + 1)); cell=$$(basename $$out .out); log=build/run/guard_rings/$$cell.log; \
	    grep -a '^guard-rings ' $$log || echo "guard-rings $$cell: error: no verdict, $$(cat $$out)"; \
	    { grep -qx 'status 0' $$out && grep -aq "^guard-rings $$cell: clean (" $$log; } || status=1; \
	done; \
	[ $$count -gt 0 ] || { echo "guard-rings: no layout to check"; status=1; }; \
	exit $$status

ring-verdicts: $(patsubst build/prims/%.gds,build/run/guard_rings/%.out,$(RING_LAYOUTS))

build/run/guard_rings/%.out: build/prims/%.gds
	@mkdir -p $(@D)
	@RING_GDS=$< RING_WORK=$(@D)/$* $(MAGIC) rules/guard_rings.tcl > $(@D)/$*.log 2>&1; echo "status $$?" > $@

CELLS = midda ddta1 ddta2 ddta3 ddta4 biquad
TESTBENCHES = $(wildcard xschem/*_tb.sch)

netlists: $(patsubst %,build/xschem/%.spice,$(CELLS))

# the decks under benches/ that come from xschem testbenches, committed
benches:
	@for tb in $(TESTBENCHES); do \
	    tclsh xschem/netlist.tcl -bench $$tb benches/$$(basename $$tb _tb.sch).sp || exit 1; \
	done

build/xschem/%.spice: xschem/%.sch xschem/netlist.tcl xschem/spice.tcl xschem/xschemrc $(wildcard xschem/*.sym) build/prims/.built
	tclsh xschem/netlist.tcl $< build/prims $@

unit:
	cd tests && tclsh all.tcl

# design predictions and the topology study, both committed
sizing: netlists
	rm -rf build/run/sizing
	tclsh design/sizing.tcl design/predictions.csv build/run/sizing $(JOBS)

topology:
	rm -rf build/run/topology
	tclsh design/topology.tcl design/topology.csv build/run/topology

# the committed files must be what their generators write today
check-design: netlists
	@rm -rf build/run/check_design && mkdir -p build/run/check_design
	@tclsh design/sizing.tcl build/run/check_design/predictions.csv build/run/check_design/sizing $(JOBS) > build/run/check_design/sizing.out 2>&1 \
	    || { cat build/run/check_design/sizing.out; exit 1; }
	@tclsh design/topology.tcl build/run/check_design/topology.csv build/run/check_design/topology > build/run/check_design/topology.out 2>&1 \
	    || { cat build/run/check_design/topology.out; exit 1; }
	@status=0; for file in predictions.csv topology.csv; do \
	    if cmp -s design/$$file build/run/check_design/$$file; then echo "check-design: design/$$file is current"; \
	    else echo "check-design: design/$$file differs from what its generator writes"; diff design/$$file build/run/check_design/$$file | head -20; status=1; fi; \
	done; exit $$status

signoff: layout
	signoff run signoff/primitives.toml

signoff-all: layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: layout
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory check-design
	@$(MAKE) --no-print-directory check-ring-lvs
	@$(MAKE) --no-print-directory check-rings
	@$(MAKE) --no-print-directory signoff-all

clean:
	rm -rf build
