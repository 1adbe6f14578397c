# ardgmc: 1 MHz gm-C anti-alias filter
SHELL := /bin/bash
CORNER ?= tt
BENCH ?= trim
CELLS := ota_trim bias_gen trim_tone phase_det
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/lvs/ota_trim.spice
GDS := build/gds/ota_trim.gds
SECTIONS := spice/biquad.spice spice/sec_hi.spice spice/sec_lo.spice
CONFIG := signoff/aaf.toml
CONFIG4 := signoff/aaf4.toml
BLOCK_CONFIG := signoff/ota_trim.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
comma := ,
space := $(subst ,, )

CROSSINGS := ff_hot_low_supply ss_cold_low_cap ss_hot_low_cap ff_hot_high_cap ff_cold_high_cap

MODEL_SOURCES := model/aaf_model.sv model/aaf_model_tb.sv
RTL_SOURCES := rtl/trim_ctrl.sv
RTL_TB := rtl/trim_ctrl_tb.sv
VVP := build/rtl/trim_ctrl.vvp

.PHONY: all netlist gds rtl demo lint logic test check sim sim4 schematic block blocks nodesets crossings model-table offset drift plots \
	threshold settle centre vcm search-table cpu-table clean

all: netlist gds rtl

# the filter at tt: trim, then cutoff, passband gain and 4 MHz rejection
demo: netlist gds
	signoff sim $(CONFIG) demo --corner tt

# the model and the trim logic compile in Icarus and pass Verilator's lint, all without a warning
lint: $(MODEL_SOURCES) $(RTL_SOURCES) $(RTL_TB)
	@mkdir -p build/lint
	iverilog -g2012 -Wall -o build/lint/aaf_model.vvp $(MODEL_SOURCES) > build/lint/iverilog.log 2>&1 \
	  || { cat build/lint/iverilog.log; exit 1; }
	@! test -s build/lint/iverilog.log || { cat build/lint/iverilog.log; echo "lint: iverilog warned" >&2; exit 1; }
	verilator --lint-only -Wall model/aaf_model.sv
	iverilog -g2012 -Wall -o build/lint/trim_ctrl_tb.vvp $(RTL_SOURCES) $(RTL_TB) > build/lint/trim_ctrl.log 2>&1 \
	  || { cat build/lint/trim_ctrl.log; exit 1; }
	@! test -s build/lint/trim_ctrl.log || { cat build/lint/trim_ctrl.log; echo "lint: iverilog warned on trim_ctrl" >&2; exit 1; }
	verilator --lint-only -Wall $(RTL_SOURCES)

# trim_ctrl as d_cosim loads it
rtl: $(VVP)

$(VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

build/rtl/trim_ctrl_tb.vvp: $(RTL_SOURCES) $(RTL_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES) $(RTL_TB)

# trim_ctrl's directed testbench in Icarus, then its RTL in d_cosim behind kit buffers
logic: build/rtl/trim_ctrl_tb.vvp $(VVP)
	set -o pipefail; vvp -n build/rtl/trim_ctrl_tb.vvp | tee build/rtl/trim_ctrl_tb.log
	ngspice -b tests/cases/trim_ctrl_cosim.sp > build/rtl/trim_ctrl_cosim.log 2>&1 \
	  || { tail -30 build/rtl/trim_ctrl_cosim.log; echo "logic: cosim deck failed" >&2; exit 1; }
	@! grep -E 'mismatched|Unable to open' build/rtl/trim_ctrl_cosim.log >&2 \
	  || { echo "logic: d_cosim did not load $(VVP)" >&2; exit 1; }
	@grep -E '^(search_us|window_ns|mismatches) =' build/rtl/trim_ctrl_cosim.log

# lint, the logic's own tests, and the tests of the measurements and the model
test: lint logic
	tclsh tests/run.tcl

# ota_trim's own sign-off first, then both filters on the extracted core
check: netlist gds rtl test
	signoff run $(BLOCK_CONFIG)
	signoff run $(CONFIG)
	signoff run $(CONFIG4)

# one bench at one corner, e.g. make sim BENCH=thd CORNER=ss_hot, or make sim4 for aaf4
sim: netlist gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

sim4: netlist gds rtl
	signoff sim $(CONFIG4) $(BENCH) --corner $(CORNER)

# Design runs of aaf4's search, outside CI: the filter's phase at its own -3 dB frequency and
# both threshold ratios at every corner and mismatch sample of tt, the settling of G after
# the top bits' code steps at ss_cold, the search with vin and vcm moved together to 0.85,
# 0.9 and 0.95 V at tt, and the search with vcm at 0 V and left open at tt
threshold: netlist gds
	@mkdir -p build
	set -o pipefail; { signoff sim $(CONFIG4) threshold --corner $(CORNERS) --samples 0 --out build/signoff/threshold \
	  && signoff sim $(CONFIG4) threshold --corner tt --samples 5 --out build/signoff/threshold_samples; } \
	  2>&1 | tee build/threshold.log

settle: netlist gds
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG4) settle --corner ss_cold --out build/signoff/settle 2>&1 | tee build/settle.log

centre: netlist gds rtl
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG4) centre_085 autotrim centre_095 --corner tt --samples 0 \
	  --out build/signoff/centre 2>&1 | tee build/centre.log

vcm: netlist gds rtl
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG4) vcm_zero vcm_open --corner tt --samples 0 \
	  --out build/signoff/vcm 2>&1 | tee build/vcm.log

# aaf4's search against the trim bench's best code: the five corners, five mismatch samples
# each at tt (the sign-off's), ff_cold and ss_cold, and the crossings of the specification's
# ranges; the table goes into doc/notes/aaf4-search-table.md
CROSSINGS4 := ff_cold_low_supply ff_hot_low_supply ss_cold_high_supply ss_cold_low_cap ss_hot_low_cap \
	ff_hot_high_cap ff_cold_high_cap
search-table: netlist gds rtl
	@mkdir -p build
	set -o pipefail; { signoff sim $(CONFIG4) autotrim trim --corner ss_hot,ff_hot --samples 0 --out build/signoff/search_corners \
	  && signoff sim $(CONFIG4) autotrim trim --corner tt --samples 5 --out build/signoff/search_tt \
	  && signoff sim $(CONFIG4) autotrim trim --corner ff_cold --samples 5 --out build/signoff/search_ff_cold \
	  && signoff sim $(CONFIG4) autotrim trim --corner ss_cold --samples 5 --out build/signoff/search_ss_cold \
	  && signoff sim benches/aaf4/crossings.toml autotrim trim --corner $(subst $(space),$(comma),$(CROSSINGS4)) --samples 0 \
	    --out build/signoff/search_crossings; } 2>&1 | tee build/search_table.log
	tclsh doc/tables/search_table.tcl doc/notes/aaf4-search-table.md corners=build/signoff/search_corners \
	  tt=build/signoff/search_tt ff_cold=build/signoff/search_ff_cold ss_cold=build/signoff/search_ss_cold \
	  crossings=build/signoff/search_crossings

# starting guesses for the operating points: the standby state at code 16 at every corner,
# written into benches/nodesets/ for aaf (pbias and n1) and benches/aaf4/nodesets/ for aaf4
# (pbias, the sections' inner nodes and the nodes of trim_tone and phase_det at tt, every
# node elsewhere)
nodesets: netlist gds
	@mkdir -p build benches/nodesets benches/aaf4/nodesets
	signoff sim $(CONFIG) standby_op --corner $(CORNERS) --samples 0 --out build/signoff/standby_op_aaf
	signoff sim $(CONFIG4) standby_op --corner $(CORNERS) --samples 0 --out build/signoff/standby_op
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  tclsh benches/nodesets.tcl $$corner bias build/signoff/standby_op_aaf/spec/standby_op/$$corner/standby_op.txt \
	    > benches/nodesets/$$corner.spice || exit 1; \
	  scope=all; [ $$corner = tt ] && scope=cells; \
	  tclsh benches/nodesets.tcl $$corner $$scope build/signoff/standby_op/spec/standby_op/$$corner/standby_op.txt \
	    > benches/aaf4/nodesets/$$corner.spice || exit 1; \
	done

# block benches of trim_tone and phase_det at every corner, outside CI
blocks: netlist
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG4) trim_tone phase_det --corner $(CORNERS) --out build/signoff/blocks \
	  2>&1 | tee build/blocks.log

# CPU time of the last sign-off of each configuration, bench by bench
cpu-table:
	tclsh doc/tables/cpu_table.tcl build/signoff/ota_trim build/signoff/aaf build/signoff/aaf4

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
netlist: $(NETLISTS) $(SECTIONS)

# layout of ota_trim from its Magic script
gds: $(GDS)

$(GDS): layout/ota_trim.tcl layout/common.tcl layout/core.tcl layout/mirrors.tcl layout/dac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_trim.tcl < /dev/null
	@test -s $@ || { echo "ota_trim: magic wrote no GDS" >&2; exit 1; }

$(SECTIONS) &: spice/gen_biquad.tcl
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
