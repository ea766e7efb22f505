KIT       ?= $(PDK_ROOT)/ihp-sg13g2
STDCELL   := $(KIT)/libs.ref/sg13g2_stdcell
LIB_TYP   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP  := $(STDCELL)/spice/sg13g2_stdcell.spice
SEQ_BUILD := build/skarn_seq
PYTHON_EXE ?= python3
CORE_GDS  := build/gds/skarn_core.gds

.PHONY: all seq probes nodesets test channel plots clean gds rules picture crossings supplies

SPICE     := $(wildcard spice/*.spice spice/core/*.spice)

all: seq probes nodesets gds

seq: $(SEQ_BUILD)/skarn_seq.spice

probes: build/probes/channel.save.inc build/probes/afe.save.inc

# the operating point of the skarn_afe benches is seeded from the settled start-up transient
nodesets: build/nodeset.inc

build/nodeset.inc: $(SPICE) benches/startup.sp benches/sources.inc scripts/nodesets.tcl
	for corner in tt slow fast; do \
	  signoff sim signoff/skarn.toml startup --corner $$corner --out build/nodesets/$$corner > build/nodesets.$$corner.log || exit 1; \
	done
	tclsh scripts/nodesets.tcl $(foreach corner,tt slow fast,build/nodesets/$(corner)/spec/startup/$(corner)/startup_nodes.ic) $@

build/probes/channel.save.inc: $(SPICE) scripts/vce_probes.tcl
	mkdir -p build/probes
	tclsh scripts/vce_probes.tcl skarn_channel xdut build/probes/channel $(SPICE)

build/probes/afe.save.inc: $(SPICE) scripts/vce_probes.tcl
	mkdir -p build/probes
	tclsh scripts/vce_probes.tcl skarn_afe xdut build/probes/afe $(SPICE)

$(SEQ_BUILD)/skarn_seq.blif: rtl/skarn_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	SKARN_LIB=$(LIB_TYP) SKARN_OUT=$(SEQ_BUILD)/skarn_seq TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/skarn_seq.spice: $(SEQ_BUILD)/skarn_seq.blif scripts/blif2spice.tcl
	tclsh scripts/blif2spice.tcl $< $(CELLS_SP) $@

channel: all
	signoff sim signoff/skarn.toml channel --corner tt

test: all
	tclsh tests/run.tcl
	$(PYTHON_EXE) tests/rules_test.py
	$(MAKE) rules
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

gds: $(CORE_GDS)

$(CORE_GDS): layout/skarn_core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/skarn_core.py $@

# the project's own measurement of LU.b and the wide-metal spacing rules on the drawn core
rules: $(CORE_GDS)
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS) skarn_core --check

picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/skarn_core_layout.png --width 500

# runs recorded outside CI (see doc/verification.rst): each block's shortest bench at the crossings of
# the corners, and the channel with either supply order and with pin current during power-up
CROSSINGS := slow_hot fast_cold fast_low fast_wcs slow_bcs
crossings: all
	for corner in $(CROSSINGS); do \
	  for bench in ac startup channel; do \
	    signoff sim benches/outside_ci.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench > build/crossings.$$corner.$$bench.log 2>&1; \
	    tail -n 12 build/crossings.$$corner.$$bench.log; \
	  done; \
	done

SUPPLY_CASES := avdd_first_50n:avdd_start=1n,dvdd_start=100n,ramp=50n \
                dvdd_first_50n:avdd_start=100n,dvdd_start=1n,ramp=50n \
                avdd_first_10u:avdd_start=1n,dvdd_start=10.1u,ramp=10u \
                dvdd_first_10u:avdd_start=10.1u,dvdd_start=1n,ramp=10u \
                together_200u:avdd_start=1n,dvdd_start=1n,ramp=50n,ipinp=200u,ipinn=200u
supplies: all
	for case in $(SUPPLY_CASES); do \
	  name=$${case%%:*}; settings=$${case#*:}; \
	  for corner in tt slow fast; do \
	    signoff sim benches/outside_ci.toml supply_order --corner $$corner $$(echo $$settings | sed 's/\([^,]*\)/--at \1/g; s/,/ /g') \
	      --out build/supplies/$$name/$$corner > build/supplies.$$name.$$corner.log 2>&1; \
	    tail -n 3 build/supplies.$$name.$$corner.log; \
	  done; \
	done

# datasheet plots from the last sign-off run (needs gnuplot; not part of the tests)
plots:
	gnuplot -e "run='build/signoff/skarn/spec'" scripts/plots.gp

clean:
	rm -rf build
