VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM   := build/cosim/dromu_cosim.so
RTL     := rtl/dromu_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all cosim spice layout model test signoff gain tone flow rtl-bench reset-x drift-seeds levels-seeds idle-seeds held-scatter crossings clean

all: cosim spice layout model

# CONTROLLER FOR D_COSIM
$(COSIM): rtl/dromu_cosim.v $(RTL)
	mkdir -p build/cosim && rm -rf build/cosim/dromu_cosim_obj_dir $@
	cd build/cosim && ngspice -b -- $(VLNGGEN) -sv ../../rtl/dromu_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

cosim: $(COSIM)

# GENERATED NETLISTS
spice/cap_array.spice: spice/cap_array.py
	python3 spice/cap_array.py $@

spice: spice/cap_array.spice

# LAYOUT
# PYTHON_EXE, where the machine sets it, names an interpreter with the klayout
# module; the project's own environment installs klayout otherwise.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
build/layout/cap_array.gds: layout/cap_array.py
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "$(LAYOUT_PYTHON) has no klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/cap_array.py $@

layout: build/layout/cap_array.gds

# REAL-NUMBER MODEL AND LOGIC BENCHES IN ICARUS
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
MODEL    := model/dromu_model.sv model/dromu_params.sv $(RTL)
PARAMS   := model/nominal.params

build/model/%.vvp: model/%.sv $(MODEL)
	mkdir -p build/model
	$(IVERILOG) -o $@ $< $(MODEL)

tb/g711_table.svh: tb/g711_table.py tools/g711.py
	python3 tb/g711_table.py $@

build/tb/rtl_bench.vvp: tb/rtl_bench.sv tb/g711_table.svh $(MODEL)
	mkdir -p build/tb
	$(IVERILOG) -I tb -o $@ $< $(MODEL)

build/tb/reset_x.vvp: tb/reset_x.sv $(MODEL)
	mkdir -p build/tb
	$(IVERILOG) -o $@ $< $(MODEL)

model: build/model/tone_tb.vvp build/model/idle_tb.vvp build/model/levels_tb.vvp build/tb/rtl_bench.vvp build/tb/reset_x.vvp

rtl-bench: build/tb/rtl_bench.vvp
	vvp -n $< +params=$(PARAMS)

reset-x: build/tb/reset_x.vvp
	vvp -n $< +params=$(PARAMS)

VENV := $(CURDIR)/build/venv/bin
export PATH := $(if $(wildcard $(VENV)),$(VENV):,)$(PATH)

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || exit 1; \
	done

# The model's tone and idle sweeps with the nominal parameters take about a minute, the
# transistor tone at tt some twenty minutes.
gain: model
	python3 benches/model.py --params model/nominal.params

tone: gain
	signoff sim signoff/dromu.toml tone --corner tt
	@cat build/signoff/dromu.sim.tone/spec/tone/tt/post.log

# CONTROLLER THROUGH THE STOCK FLOW
# Runs OpenROAD-flow-scripts on one core in build/flow, prints its figures and
# draws the routed controller for the documentation.
flow:
	bash flow/run.sh build/flow
	$(LAYOUT_PYTHON) flow/picture.py build/flow/results/sky130hd/dromu_ctrl/base/6_final.gds doc/dromu_ctrl.png

clean:
	rm -rf build

# SWEEPS OUTSIDE CI
# The drift bench on the calibration's eight mismatch seeds at the typical corner,
# each seed held at -40 and 125 C.
drift-seeds: all
	signoff sim signoff/dromu.toml drift --corner tt --samples 8 --at temp=-40,125 -j 8

# The levels bench on the same eight mismatch seeds at the typical and slow
# corners, whose first levels lie closest to zero input.
levels-seeds: all
	signoff sim signoff/dromu.toml levels --corner tt,slow_cold --samples 8 -j 8

# The whole coder at zero input for six frames after its own calibration, on
# the same eight seeds at every corner.
idle-seeds: all
	signoff sim benches/idle_seeds.toml idle --corner tt,slow_cold,fast_hot --samples 8 -j 8

# The held bench at every corner, rerun with the controller's bridges 0.1 ns
# slower, which shows how far the solver alone moves the held figures.
held-scatter: all
	signoff sim benches/held_scatter.toml held_scatter --corner tt,slow_cold,fast_hot -j 6

# Each block's shortest bench once at the crossings of the supply, temperature
# and process ranges, nominal devices; figures are copied into doc/crossings.rst.
CROSSINGS := ss_cold ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := switch agnd_loop bias_loop startup cal levels
crossings: all
	mkdir -p build/crossings
	@pids=""; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(addprefix build/crossings/,$(addsuffix .log,$(CROSSINGS))); exit $$status
