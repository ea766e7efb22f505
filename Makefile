KIT       ?= $(PDK_ROOT)/ihp-sg13g2
STDCELL   := $(KIT)/libs.ref/sg13g2_stdcell
LIB_TYP   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP  := $(STDCELL)/spice/sg13g2_stdcell.spice
SEQ_BUILD := build/skarn_seq
PYTHON_EXE ?= python3
CORE_GDS  := build/gds/skarn_core.gds
CORE_PEX  := build/pex/skarn_core.spice
LS_GDS    := build/gds/skarn_ls.gds
LS_PEX    := build/pex/skarn_ls.spice
PINTIE_GDS := build/gds/skarn_pintie.gds
PINTIE_PEX := build/extracted/skarn_pintie.spice
BIAS_GDS  := build/gds/skarn_bias.gds
BIAS_PEX  := build/pex/skarn_bias.spice
PEX       := $(CORE_PEX) $(BIAS_PEX) $(LS_PEX) $(PINTIE_PEX)

.PHONY: all seq probes nodesets test channel model plots clean gds pex rules picture crossings supplies rejection inbuf flow coa twins model-speed

SPICE     := $(wildcard spice/*.spice spice/core/*.spice)

all: seq gds pex probes nodesets

seq: $(SEQ_BUILD)/skarn_seq.spice

probes: build/probes/channel.save.inc build/probes/afe.save.inc

# the operating point of the skarn_afe benches is seeded from the settled start-up transient, on the
# netlists that each bench simulates: the drawn blocks extracted for the benches, the schematic core
# with the other drawn blocks extracted for the stability bench's own copy of the core, and the
# schematic for the open loop outside CI; the three corners run at once. A missed row of the startup
# bench does not stop the build, which needs only its settled state, and nodesets.tcl fails on a run
# that left none
nodesets: build/nodeset.inc build/nodeset_stability.inc build/nodeset_schematic.inc

build/nodeset.inc: $(SPICE) $(PEX) benches/startup.sp benches/sources.inc scripts/nodesets.tcl
	pids=""; for corner in tt slow fast; do \
	  signoff sim signoff/skarn.toml startup --corner $$corner --out build/nodesets/$$corner > build/nodesets.$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done
	tclsh scripts/nodesets.tcl $(foreach corner,tt slow fast,build/nodesets/$(corner)/spec/startup/$(corner)/startup_nodes.ic) $@

build/nodeset_stability.inc: $(SPICE) $(BIAS_PEX) $(LS_PEX) $(PINTIE_PEX) benches/startup.sp benches/sources.inc scripts/nodesets.tcl
	pids=""; for corner in tt slow fast; do \
	  signoff sim -D core_layout= -D core_extracted= signoff/skarn.toml startup --corner $$corner --out build/nodesets_stability/$$corner > build/nodesets_stability.$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done
	tclsh scripts/nodesets.tcl $(foreach corner,tt slow fast,build/nodesets_stability/$(corner)/spec/startup/$(corner)/startup_nodes.ic) $@

build/nodeset_schematic.inc: $(SPICE) benches/startup.sp benches/sources.inc scripts/nodesets.tcl
	pids=""; for corner in tt slow fast; do \
	  signoff sim signoff/skarn.toml startup --corner $$corner --schematic --out build/nodesets_schematic/$$corner > build/nodesets_schematic.$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done
	tclsh scripts/nodesets.tcl $(foreach corner,tt slow fast,build/nodesets_schematic/$(corner)/spec/startup/$(corner)/startup_nodes.ic) $@

# the drawn blocks as the channel's benches simulate them
pex: $(PEX)

build/extracted/skarn_core.spice: $(CORE_GDS) $(SPICE)
	signoff extract -D core_netlist= signoff/skarn_core.toml skarn_core

$(CORE_PEX): build/extracted/skarn_core.spice scripts/extracted_core.tcl
	mkdir -p build/pex
	tclsh scripts/extracted_core.tcl $< $@

build/extracted/skarn_ls.spice: $(LS_GDS) spice/skarn_ls.spice
	signoff extract signoff/skarn_ls.toml skarn_ls

# the benches read a copy, which a later extraction cannot change under a running bench
$(LS_PEX): build/extracted/skarn_ls.spice
	mkdir -p build/pex
	cp $< $@

$(PINTIE_PEX): $(PINTIE_GDS) spice/skarn_pintie.spice
	signoff extract signoff/skarn_pintie.toml skarn_pintie

build/extracted/skarn_bias.spice: $(BIAS_GDS) $(SPICE)
	signoff extract -D bias_netlist= signoff/skarn_bias.toml skarn_bias

$(BIAS_PEX): build/extracted/skarn_bias.spice scripts/extracted_core.tcl
	mkdir -p build/pex
	tclsh scripts/extracted_core.tcl $< $@

# the extracted core and bias come last, so that their flat devices and nets are the ones probed
build/probes/channel.save.inc: $(SPICE) $(PEX) scripts/vce_probes.tcl
	mkdir -p build/probes
	tclsh scripts/vce_probes.tcl skarn_channel xdut build/probes/channel $(SPICE) $(PEX)

build/probes/afe.save.inc: $(SPICE) $(PEX) scripts/vce_probes.tcl
	mkdir -p build/probes
	tclsh scripts/vce_probes.tcl skarn_afe xdut build/probes/afe $(SPICE) $(PEX)

$(SEQ_BUILD)/skarn_seq.blif: rtl/skarn_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	SKARN_LIB=$(LIB_TYP) SKARN_OUT=$(SEQ_BUILD)/skarn_seq TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/skarn_seq.spice: $(SEQ_BUILD)/skarn_seq.blif scripts/blif2spice.tcl
	tclsh scripts/blif2spice.tcl $< $(CELLS_SP) $@

channel: all
	signoff sim signoff/skarn.toml channel --corner tt

model: all
	signoff sim signoff/skarn.toml model --corner tt

# the configurations run side by side, each with its own run folder; their logs print in turn
test: all
	tclsh tests/run.tcl
	$(PYTHON_EXE) tests/rules_test.py
	$(MAKE) rules
	mkdir -p build/logs
	pids=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$name:$$!"; \
	done; \
	status=0; for entry in $$pids; do \
	  wait $${entry#*:} || status=1; \
	  cat build/logs/$${entry%%:*}.log; \
	done; \
	exit $$status

# the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh scripts/flow.tcl build/flow

# the input buffer's rows of unit instances are typed out by a script beside the netlist
inbuf:
	tclsh spice/core/skarn_inbuf.tcl spice/core/skarn_inbuf.spice

gds: $(CORE_GDS) $(BIAS_GDS) $(LS_GDS) $(PINTIE_GDS)

$(CORE_GDS): layout/skarn_core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/skarn_core.py $@

$(BIAS_GDS): layout/skarn_bias.py layout/centroid.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/skarn_bias.py $@

$(LS_GDS): layout/skarn_ls.py layout/centroid.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/skarn_ls.py $@

$(PINTIE_GDS): layout/skarn_pintie.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/skarn_pintie.py $@

# the project's own measurement of LU.b and the wide-metal spacing rules on the drawn blocks
rules: $(CORE_GDS) $(BIAS_GDS) $(LS_GDS) $(PINTIE_GDS)
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS) skarn_core --check
	$(PYTHON_EXE) layout/rules.py $(BIAS_GDS) skarn_bias --check
	$(PYTHON_EXE) layout/rules.py $(LS_GDS) skarn_ls --check
	$(PYTHON_EXE) layout/rules.py $(PINTIE_GDS) skarn_pintie --check

# wiring capacitance of the twin nets on the extracted core
twins: $(CORE_PEX)
	tclsh scripts/twin_nets.tcl $(CORE_PEX)

picture: $(CORE_GDS) $(BIAS_GDS) $(LS_GDS) $(PINTIE_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/skarn_core_layout.png --width 500
	$(PYTHON_EXE) layout/picture.py $(BIAS_GDS) doc/skarn_bias_layout.png --width 250
	$(PYTHON_EXE) layout/picture.py $(LS_GDS) doc/skarn_ls_layout.png --width 500
	$(PYTHON_EXE) layout/picture.py $(PINTIE_GDS) doc/skarn_pintie_layout.png --width 400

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

# each supply first, with 50 ns and 10 us ramps, and +200 uA, -200 uA or no current in each pin from
# the start, at three corners; SUPPLY_JOBS runs side by side, one thread each. With 10 us ramps clk
# starts once both supplies are up, because a clock running through 20 us of ramps made a run
# of more than 35 minutes
SUPPLY_RAMPS := avdd_first_50n:avdd_start=1n,dvdd_start=100n,ramp=50n \
                dvdd_first_50n:avdd_start=100n,dvdd_start=1n,ramp=50n \
                avdd_first_10u:avdd_start=1n,dvdd_start=10.1u,ramp=10u,clk_start=20.1u \
                dvdd_first_10u:avdd_start=10.1u,dvdd_start=1n,ramp=10u,clk_start=20.1u
SUPPLY_CURRENTS := plus200:ipinp=200u,ipinn=200u minus200:ipinp=-200u,ipinn=-200u zero:ipinp=0,ipinn=0
SUPPLY_JOBS ?= 3
supplies: all
	mkdir -p build/supplies
	for ramp in $(SUPPLY_RAMPS); do for current in $(SUPPLY_CURRENTS); do for corner in tt slow fast; do \
	  echo "$${ramp%%:*}_$${current%%:*} $$corner $${ramp#*:},$${current#*:}"; \
	done; done; done | xargs -P $(SUPPLY_JOBS) -L 1 sh -c \
	  'signoff sim benches/outside_ci.toml supply_order --corner $$1 $$(echo $$2 | sed "s/\([^,]*\)/--at \1/g; s/,/ /g") \
	     --out build/supplies/$$0/$$1 > build/supplies/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"; tail -n 3 build/supplies/$$0.$$1.log'

# outside CI: the core's amplifier open loop on the schematic, for the comparison with the published COA
coa: all
	for corner in tt slow fast; do \
	  signoff sim benches/outside_ci.toml coa --corner $$corner --schematic --out build/coa/$$corner > build/coa.$$corner.log 2>&1; \
	  tail -n 2 build/coa.$$corner.log; \
	done

# outside CI: avdd ripple into the channel at each dc input per pin and corner, and the worst of 20
# mismatch samples at typical for each input
REJECTION_INPUTS := zero:0 plus200:200u minus200:-200u
REJECTION_JOBS ?= 3
rejection: all
	mkdir -p build/rejection
	for input in $(REJECTION_INPUTS); do \
	  for corner in tt slow fast; do echo "$${input%%:*} $${input#*:} $$corner nominal"; done; \
	  echo "$${input%%:*} $${input#*:} tt 20"; \
	done | xargs -P $(REJECTION_JOBS) -L 1 sh -c \
	  'name=$$0.$$2.$$3; samples=; [ $$3 = nominal ] || samples="--samples $$3"; \
	     signoff sim benches/outside_ci.toml supply_rejection -j 1 --corner $$2 --at ipin=$$1 $$samples --out build/rejection/$$name > build/rejection/$$name.log 2>&1; echo "$$name exit $$?"; \
	     grep "^row\|supply_rejection " build/rejection/$$name.log | tail -n 4'

# outside CI: the model's simulated microseconds per second against the transistors' at typical
model-speed: all
	signoff sim benches/outside_ci.toml model_speed --corner tt --out build/model_speed > build/model_speed.log 2>&1; \
	  status=$$?; grep "model_speed tt" build/model_speed.log; exit $$status

# datasheet plots from the last sign-off run (needs gnuplot; not part of the tests)
RUN ?= build/signoff/skarn/spec
plots:
	mkdir -p doc/img
	gnuplot -e "run='$(RUN)'" scripts/plots.gp

clean:
	rm -rf build
