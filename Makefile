KIT       ?= $(PDK_ROOT)/ihp-sg13g2
STDCELL   := $(KIT)/libs.ref/sg13g2_stdcell
LIB_TYP   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP  := $(STDCELL)/spice/sg13g2_stdcell.spice
SEQ_BUILD := build/skarn_seq

.PHONY: all seq probes nodesets test channel plots clean

SPICE     := $(wildcard spice/*.spice spice/core/*.spice)

all: seq probes nodesets

seq: $(SEQ_BUILD)/skarn_seq.spice

probes: build/probes/channel.save.inc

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

$(SEQ_BUILD)/skarn_seq.blif: rtl/skarn_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	SKARN_LIB=$(LIB_TYP) SKARN_OUT=$(SEQ_BUILD)/skarn_seq TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/skarn_seq.spice: $(SEQ_BUILD)/skarn_seq.blif scripts/blif2spice.tcl
	tclsh scripts/blif2spice.tcl $< $(CELLS_SP) $@

channel: all
	signoff sim signoff/skarn.toml channel --corner tt

test: all
	tclsh tests/run.tcl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# datasheet plots from the last sign-off run (needs gnuplot; not part of the tests)
plots:
	gnuplot -e "run='build/signoff/skarn/spec'" scripts/plots.gp

clean:
	rm -rf build
