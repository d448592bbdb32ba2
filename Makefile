VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM   := build/cosim/dromu_cosim.so
RTL     := rtl/dromu_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all cosim spice layout test signoff tone drift-seeds clean

all: cosim spice layout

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

# LAYOUT
# PYTHON_EXE is the interpreter that has the klayout module.
build/layout/cap_array.gds: layout/cap_array.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module"; exit 1; }
	$(PYTHON_EXE) layout/cap_array.py $@

layout: build/layout/cap_array.gds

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
