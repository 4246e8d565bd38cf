# invar-twin build and checks

CONFIG := signoff/invar_twin.toml
RTL := rtl/invar_twin_phase.sv rtl/invar_twin_sar.sv rtl/invar_twin_delay_decode.sv \
       rtl/invar_twin_skew_lms.sv rtl/invar_twin_ctrl.sv rtl/invar_twin_cosim.sv
COSIM := build/rtl/invar_twin_cosim.so

.PHONY: all rtl model typical test signoff crossed corners layout layout-cells flow reset-test cal datasheet clean

all: rtl model layout

rtl: $(COSIM)

# vlnggen names its library only after a .v source, so the .sv build leaves a bare .so.
# ngspice exits 0 even when Verilator fails, so the rename is what stops make.
$(COSIM): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module invar_twin_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	cd build/rtl && mv .so invar_twin_cosim.so || { cat vlnggen.log; exit 1; }

# Real-number model around the controller's RTL, in Verilator
MODEL_SOURCES := model/invar_twin_model_pkg.sv model/invar_twin_channel.sv model/invar_twin_converter.sv \
                 model/invar_twin_model.sv
MODEL_RTL := $(filter-out rtl/invar_twin_cosim.sv,$(RTL))
MODEL := build/model/invar_twin_model

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) $(MODEL_RTL)
	mkdir -p build/model
	verilator --binary --timing --timescale 1ps/1ps -O3 -j 1 --top-module invar_twin_model -Wno-fatal \
		-Mdir build/model/obj -o ../invar_twin_model $(MODEL_SOURCES) $(MODEL_RTL) \
		> build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# Both channels' codes against the ideal come from the post script's log.
typical: $(COSIM)
	signoff sim $(CONFIG) converter --corner tt --out build/typical
	cat build/typical/spec/converter/tt/post.log

test:
	python3 -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# Every cell is drawn from its script into build/layout. Sign-off checks the drawn clock core
# (DRC, extraction, LVS) and extracts the leaves that the converter's benches simulate.
LAYOUT_CELLS := delay_line bootstrap_switch clock_buffer clock_core

layout:
	sh layout/build.sh $(LAYOUT_CELLS)

build/layout/clock_core.gds:
	sh layout/build.sh $(LAYOUT_CELLS)

# The same drawing, under the name that the planted layout faults' build steps use
layout-cells: layout

# Every bench at every corner, with the comparators' and clock paths' mismatch runs and the
# delay sweep over ten mismatch samples at tt, in one table.
CORES ?= $(shell nproc)
corners: $(COSIM)
	status=0; \
	signoff sim benches/corners.toml converter offset clock_skew delay_line comparator sampler -j $(CORES) --out build/corners || status=1; \
	cat build/corners/spec/table.md; \
	exit $$status

# Crossed corners, outside CI. Each testbench runs once at each corner and leaves its table in
# build/crossed/BENCH/spec, and the target fails after the last one if any row was missed.
CROSSED_CONFIG := benches/crossed_corners.toml
CROSSED_CORNERS := sf_cold,fs_cold,ff_hot_lowv,ss_cold_lowrc,ff_cold_highrc
CROSSED_BENCHES := comparator sampler delay_line
CROSSED_JOBS := 2

crossed:
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
		signoff sim $(CROSSED_CONFIG) $$bench --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out build/crossed/$$bench || status=1; \
	done; \
	exit $$status

# Controller through OpenROAD-flow-scripts on sky130hd, with its slacks at the slow and fast corners
flow:
	sh flow/run.sh

reset-test:
	sh scripts/reset_test.sh

# Model runs at tt from the calibration testbench's parameter file, which the testbench's
# block simulations at tt write on the first call (about 4 CPU-minutes).
PARAMS ?= build/cal/model_params_tt.txt
F ?= 15.1055e6
SKEW ?= 80p
PHASES ?= 1
SEED ?= 1

build/cal/model_params_tt.txt: $(MODEL) build/layout/clock_core.gds
	signoff sim $(CONFIG) calibration --corner tt --out build/cal/blocks
	mkdir -p build/cal && cp build/cal/blocks/spec/calibration/tt/model_params.txt $@

cal: $(MODEL) $(PARAMS)
	python3 model/cal.py --model $(MODEL) --params $(PARAMS) --freq $(F) --skew=$(SKEW) \
		--phases $(PHASES) --seed $(SEED) --out build/cal/runs

# Datasheet and its plots from the last whole sign-off run (make signoff, or CI's build folder)
RUN ?= build/signoff/invar_twin

datasheet:
	python3 scripts/datasheet.py --run $(RUN) --doc doc

clean:
	rm -rf build
