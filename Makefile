VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM   := build/cosim/dromu_cosim.so
RTL     := rtl/dromu_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all cosim spice test signoff tone drift-seeds clean

all: cosim spice

# CONTROLLER FOR D_COSIM
$(COSIM): rtl/dromu_cosim.v $(RTL)
	mkdir -p build/cosim && rm -rf build/cosim/dromu_cosim_obj_dir
	cd build/cosim && ngspice -b -- $(VLNGGEN) -sv ../../rtl/dromu_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

cosim: $(COSIM)

# GENERATED NETLISTS
spice/cap_array.spice: spice/cap_array.py
	python3 spice/cap_array.py $@

spice: spice/cap_array.spice

VENV := $(CURDIR)/build/venv/bin
export PATH := $(if $(wildcard $(VENV)),$(VENV):,)$(PATH)

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || exit 1; \
	done

tone: all
	signoff sim signoff/dromu.toml tone --corner tt
	@cat build/signoff/dromu.sim.tone/spec/tone/tt/post.log

clean:
	rm -rf build

# SWEEPS OUTSIDE CI
# The drift bench on the calibration's eight mismatch seeds at the typical corner.
drift-seeds: all
	signoff sim signoff/dromu.toml drift --corner tt --samples 8
