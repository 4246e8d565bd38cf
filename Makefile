# invar-twin build and checks

CONFIG := signoff/invar_twin.toml
RTL := rtl/invar_twin_phase.sv rtl/invar_twin_sar.sv rtl/invar_twin_delay_decode.sv \
       rtl/invar_twin_skew_lms.sv rtl/invar_twin_ctrl.sv rtl/invar_twin_cosim.sv
COSIM := build/rtl/invar_twin_cosim.so

.PHONY: all rtl typical test signoff corners layout layout-cells cal datasheet clean

all: rtl layout

rtl: $(COSIM)

# vlnggen names its library only after a .v source, so the .sv build leaves a bare .so.
# ngspice exits 0 even when Verilator fails, so the rename is what stops make.
$(COSIM): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module invar_twin_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	cd build/rtl && mv .so invar_twin_cosim.so || { cat vlnggen.log; exit 1; }

# Both channels' codes against the ideal come from the post script's log.
typical: $(COSIM)
	signoff sim $(CONFIG) converter --corner tt --out build/typical
	cat build/typical/spec/converter/tt/post.log

test:
	python3 -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# Every cell is drawn from its script, checked and extracted into build/layout.
LAYOUT_CELLS := delay_line bootstrap_switch clock_buffer clock_core

layout:
	sh layout/build.sh $(LAYOUT_CELLS)

# Drawing alone, for planted layout faults that the sign-off checks must catch
layout-cells:
	sh layout/build.sh --draw-only $(LAYOUT_CELLS)

# Every bench at every corner, with the comparators' and clock paths' mismatch runs and the
# delay sweep over ten mismatch samples at tt, in one table.
CORES ?= $(shell nproc)
corners: $(COSIM)
	signoff sim benches/corners.toml converter offset clock_skew delay_line comparator sampler -j $(CORES) --out build/corners
	cat build/corners/spec/table.md

cal datasheet:
	@echo "make $@: not built yet; see signoff/pending for what is open" >&2
	@exit 1

clean:
	rm -rf build
