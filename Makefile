# ardgmc: 1 MHz gm-C anti-alias filter
SHELL := /bin/bash
CORNER ?= tt
BENCH ?= trim
CELLS := ota_trim bias_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/lvs/ota_trim.spice
GDS := build/gds/ota_trim.gds
CONFIG := signoff/aaf.toml
BLOCK_CONFIG := signoff/ota_trim.toml

CROSSINGS := ff_hot_low_supply ss_cold_low_cap ss_hot_low_cap ff_hot_high_cap ff_cold_high_cap

.PHONY: all netlist gds demo test check sim schematic block crossings plots clean

all: netlist gds

# the filter at tt: trim, then cutoff, passband gain and 4 MHz rejection
demo: netlist gds
	signoff sim $(CONFIG) demo --corner tt

# measurement tests, then the whole sign-off
test:
	tclsh tests/run.tcl

# ota_trim's own sign-off first, then the filter on the extracted core
check: netlist gds test
	signoff run $(BLOCK_CONFIG)
	signoff run $(CONFIG)

# one bench at one corner, e.g. make sim BENCH=thd CORNER=ss_hot
sim: netlist gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the schematic column of the results table: every filter bench and the block's
# follower at every corner on the schematic netlists; a missed row exits 1
SCHEMATIC_BENCHES := trim thd noise supply step stability tone kick
schematic: netlist
	@mkdir -p build
	status=0; \
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic > build/schematic.log 2>&1 || status=1; \
	signoff sim $(BLOCK_CONFIG) follower --schematic >> build/schematic.log 2>&1 || status=1; \
	cat build/schematic.log; exit $$status

# ota_trim block bench: G per code, its exponent, excess phase at w0
block: netlist gds
	signoff sim $(CONFIG) ota_block --corner $(CORNER)

# the shortest benches at the crossings of the specification's ranges, outside CI
crossings: netlist
	@mkdir -p build
	set -o pipefail; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim thd stability --corner $$corner --samples 0 || exit 1; \
	done 2>&1 | tee build/crossings.log

# plots for the docs: the response from the trim bench at tt (needs gnuplot) and
# the layout (KLayout's Python)
PYTHON_EXE ?= /opt/eda/bin/python3
plots: netlist gds
	$(PYTHON_EXE) doc/plots/layout.py $(GDS) doc/plots/layout.png
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) trim --corner tt --samples 0 | tee build/plots_trim.log
	code=$$(sed -n 's/^trim tt: .*code_trimmed=\([0-9]*\).*/\1/p' build/plots_trim.log); \
	test -n "$$code" || { echo "plots: no trimmed code in the trim output" >&2; exit 1; }; \
	gnuplot -e "dir='build/signoff/aaf.sim.trim/spec/trim/tt'; trimmed=$$code" doc/plots/response.gp

# netlist (schematic netlists from xschem; build/lvs holds ota_trim without its wire loads)
netlist: $(NETLISTS) spice/biquad.spice

# layout of ota_trim from its Magic script
gds: $(GDS)

$(GDS): layout/ota_trim.tcl layout/common.tcl layout/core.tcl layout/mirrors.tcl layout/dac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_trim.tcl < /dev/null
	@test -s $@ || { echo "ota_trim: magic wrote no GDS" >&2; exit 1; }

spice/biquad.spice: spice/gen_biquad.tcl
	tclsh $<

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# xschem can exit 0 with no netlist or with a missing symbol left as a
# comment, so the output is checked before it replaces the target.
define xschem_netlist
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@ $@.tmp
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1$(1)' \
	  -o $(abspath $(@D)) -N $(@F).tmp $<
	@test -s $@.tmp || { echo "$*: xschem wrote no netlist" >&2; exit 1; }
	@! grep 'IS MISSING' $@.tmp >&2 || { echo "$*: symbol not found" >&2; rm -f $@.tmp; exit 1; }
	@grep -q '^\.subckt $* ' $@.tmp || { echo "$*: no .subckt $* in the netlist" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
endef

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	$(call xschem_netlist,)

# LVS refuses the ideal wire-load capacitors, which carry lvs_ignore
build/lvs/%.spice: xschem/%.sch xschem/%.sym
	$(call xschem_netlist,; set lvs_ignore 1)

clean:
	rm -rf build
