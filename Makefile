SHELL = /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout prims test unit check-ring-lvs signoff signoff-all clean

all: layout signoff

layout: prims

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

unit:
	cd tests && tclsh all.tcl

signoff: layout
	signoff run signoff/primitives.toml

signoff-all: layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: layout
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory check-ring-lvs
	@$(MAKE) --no-print-directory signoff-all

clean:
	rm -rf build
