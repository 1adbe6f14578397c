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

MODEL_SOURCES := model/aaf_model.sv model/aaf_model_tb.sv

.PHONY: all netlist gds demo lint test check sim schematic block crossings model-table offset drift plots clean

all: netlist gds

# the filter at tt: trim, then cutoff, passband gain and 4 MHz rejection
demo: netlist gds
	signoff sim $(CONFIG) demo --corner tt

# the model compiles in Icarus and passes Verilator's lint, both without a warning
lint: $(MODEL_SOURCES)
	@mkdir -p build/lint
	iverilog -g2012 -Wall -o build/lint/aaf_model.vvp $(MODEL_SOURCES) > build/lint/iverilog.log 2>&1 \
	  || { cat build/lint/iverilog.log; exit 1; }
	@! test -s build/lint/iverilog.log || { cat build/lint/iverilog.log; echo "lint: iverilog warned" >&2; exit 1; }
	verilator --lint-only -Wall model/aaf_model.sv

# model lint and the tests of the measurements and the model
test: lint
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

# the model's 32-code table at every corner, written into the datasheet
model-table: netlist gds
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) model --out build/signoff/model_table | tee build/model_table.log
	tclsh doc/tables/model_table.tcl build/signoff/model_table/spec/model doc/datasheet.md

# offset after trim at every corner and over the mismatch samples, outside CI
offset: netlist gds
	@mkdir -p build
	set -o pipefail; signoff sim benches/offset.toml offset 2>&1 | tee build/offset.log

# drift after one trim at 27 C at the three process and supply corners, in parallel, outside CI
DRIFT_CORNERS := tt ss_27 ff_27
drift: netlist gds
	@mkdir -p build
	pids=; for corner in $(DRIFT_CORNERS); do \
	  signoff sim benches/drift.toml drift --corner $$corner --samples 0 -j 1 --out build/signoff/drift_$$corner \
	    > build/drift_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(DRIFT_CORNERS:%=build/drift_%.log) | tee build/drift.log; exit $$status

# plots for the docs: the response, the THD spectrum and the step from the trim, thd
# and step benches at tt (gnuplot), and the layout (KLayout's Python)
PYTHON_EXE ?= /opt/eda/bin/python3
PLOT_RUNS := build/signoff/plots/spec
plots: netlist gds
	$(PYTHON_EXE) doc/plots/layout.py $(GDS) doc/plots/layout.png
	@mkdir -p build/plots
	set -o pipefail; signoff sim $(CONFIG) trim thd step --corner tt --samples 0 --out build/signoff/plots | tee build/plots/benches.log
	code=$$(sed -n 's/^trim tt: .*code_trimmed=\([0-9]*\).*/\1/p' build/plots/benches.log); \
	test -n "$$code" || { echo "plots: no trimmed code in the trim output" >&2; exit 1; }; \
	gnuplot -e "dir='$(PLOT_RUNS)/trim/tt'; trimmed=$$code" doc/plots/response.gp
	tclsh doc/plots/spectrum.tcl $(PLOT_RUNS)/thd/tt/thd.txt build/plots/spectrum.txt
	gnuplot -e "table='build/plots/spectrum.txt'" doc/plots/spectrum.gp
	gnuplot -e "table='$(PLOT_RUNS)/step/tt/step.txt'" doc/plots/step.gp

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
