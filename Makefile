# Phacal build and test
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bootstrap_switch dac preamp strongarm sr_latch
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/phacal_cosim.v $(shell cat rtl/phacal_controller.f)
CONFIG := signoff/phacal.toml
CORNER ?= tt_1v80_27C

.PHONY: all netlists rtl weights dac-check test signoff pending converter flow
all: netlists rtl weights

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# controller library for d_cosim; vlnggen names it after the first .v file and runs
# Verilator inside build/rtl, where the generated weights include sits
rtl: build/rtl/phacal_cosim.so

build/rtl/phacal_cosim.so: $(RTL) rtl/phacal_controller.f build/rtl/phacal_weights.svh
	verilator --lint-only -Wall -Ibuild/rtl --top-module phacal_cosim $(RTL)
	cd build/rtl && ngspice vlnggen -I. $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -s $@
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,dout_vec,9,0)' 'VL_DATA(,control_vec,27,0)' 'VL_DATA(,code_vec,23,0)' \
	  | cmp -s - build/rtl/phacal_cosim_obj_dir/outputs.h \
	  || { echo "vlnggen changed the wrapper's output order, which benches/converter.sp relies on"; rm -f $@; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,in_vec,5,0)' \
	  | cmp -s - build/rtl/phacal_cosim_obj_dir/inputs.h \
	  || { echo "vlnggen changed the wrapper's input vector, which benches/converter.sp relies on"; rm -f $@; exit 1; }

# nominal weights and a_hat as the LMS engine's reset values
build/rtl/phacal_weights.svh: build/netlist/dac.spice benches/dac_check.tcl
	@mkdir -p build/rtl
	tclsh benches/dac_check.tcl build/netlist/dac.spice --svh $@ > /dev/null

# DAC redundancy at 3 sigma; the nominal weights go to the converter's post
weights: build/dac_weights.txt
build/dac_weights.txt: build/netlist/dac.spice benches/dac_check.tcl
	tclsh benches/dac_check.tcl build/netlist/dac.spice --weights $@

dac-check: build/netlist/dac.spice
	tclsh benches/dac_check.tcl build/netlist/dac.spice

test:
	tclsh tests/all.tcl
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# controller from RTL to a routed layout in build/flow, with its timing and power; the script
# takes NUM_CORES from the environment or `make flow NUM_CORES=N`, and holds the default
flow: build/rtl/phacal_weights.svh
	tclsh flow/phacal_flow.tcl

# whole converter at one corner, printing its decoded outputs
converter: all
	signoff sim $(CONFIG) converter --corner $(CORNER)


# LMS step size against convergence time and weight noise, mu = 2^-5 to 2^-9 (about 2 min)
.PHONY: step-size
step-size: all
	SIGNOFF_DIR=build/step_size tclsh benches/logic_bench.tcl step_size

# Preamplifier common-mode sweep at the extreme corners (input pair choice)
.PHONY: preamp-sweep
preamp-sweep: build/netlist/preamp.spice build/netlist/strongarm.spice
	tclsh benches/preamp_sweep.tcl

# finding R3: the converter with the tail switched as designed and held on while tracking
# finding R1: the converter at the slow corner with inputs within 2 LSB of zero
.PHONY: tail-tracking near-zero
tail-tracking: all
	tclsh benches/converter_variants.tcl tail $(CORNER)

near-zero: all
	tclsh benches/converter_variants.tcl near_zero ss_1v62_m40C

# Crossings of the specification's ranges outside the locked corners, run once before the
# corners count as closed. Two corners run at a time, each signoff command in its own folder.
# The table fails on any log that is missing or holds no readable row.
CROSSINGS := ss_1v98_m40C_low ff_1v62_85C_high ss_1v62_85C_low ff_1v98_m40C_high sf_1v62_m40C fs_1v98_85C
CROSSING_BENCHES := comparator_noise comparator_delay comparator_recovery dac_range sampler converter
.PHONY: crossings crossing-runs
crossings: all
	rm -rf build/crossings
	$(MAKE) -j2 crossing-runs
	tclsh benches/crossings_table.tcl build/crossings $(CROSSINGS)

crossing-runs: $(CROSSINGS:%=build/crossings/%/done)

# signoff sim exits 1 on a missed row; the corner's other benches must still run
build/crossings/%/done:
	@mkdir -p build/crossings/$*
	-signoff sim benches/crossings.toml comparator_offset --corner $* --samples 30 -j 1 \
	  --out build/crossings/$*/offset > build/crossings/$*/offset.log 2>&1
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* -j 1 \
	  --out build/crossings/$*/benches > build/crossings/$*/benches.log 2>&1
	@touch $@

# Comparator layout: the GDS from the Magic script, and the schematic netlist that LVS
# compares it with, assembled from the three leaf cells and the comparator level
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: gds render
all: build/netlist/comparator.spice build/gds/comparator.gds
gds: build/gds/comparator.gds

build/netlist/comparator.spice: build/netlist/preamp.spice build/netlist/strongarm.spice build/netlist/sr_latch.spice spice/comparator.spice
	cat $^ > $@

build/gds/comparator.gds: layout/comparator.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl > build/gds/comparator.log 2>&1 \
	  || { tail -20 build/gds/comparator.log; exit 1; }
	@test -s $@

render: doc/comparator_layout.png
doc/comparator_layout.png: build/gds/comparator.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# Wiring of the nets that switch at every decision, from the netlist that
# `signoff extract signoff/comparator.toml comparator` writes
SWITCHING_NETS := latch_clk xlatch_clk_b tail_en xpreamp_enable_b xpreamp_tail xlatch_tail \
  pre_p pre_n arm_p arm_n xlatch_side_p xlatch_side_n outp outn
.PHONY: wiring
wiring:
	tclsh layout/wiring.tcl build/extracted/comparator.spice $(SWITCHING_NETS)

# Comparator energy a decision by source (latch and clock gate, preamplifier tail, bias), on
# the extraction at typical
.PHONY: energy-breakdown
energy-breakdown: all
	signoff sim $(CONFIG) comparator_delay --corner tt_1v80_27C -j 1 --out build/energy
	tclsh benches/energy_breakdown.tcl build/energy/spec/comparator_delay/tt_1v80_27C

# Real-number model: finding R4 (a trip-point error of half the redundancy at each decision)
# and R7 on the typical parameters, and the plots of the model notes from runs at the slow corner
.PHONY: redundancy-check clipping-check plots
redundancy-check: build/rtl/phacal_weights.svh
	tclsh benches/redundancy_check.tcl tests/cases/model_params_typical.txt build/model/redundancy

# finding R7: calibrated on a 0 dBFS sine, which clips, then -1 dBFS with the weights frozen
clipping-check: build/rtl/phacal_weights.svh
	tclsh benches/clipping_check.tcl tests/cases/model_params_typical.txt build/model/clipping

plots: build/rtl/phacal_weights.svh
	tclsh benches/model_plots.tcl build/model/plots doc
