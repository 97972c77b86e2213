# Gemsift build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := circuits/column.sp circuits/macro.sp benches/cal_logic.sp benches/typical.sp benches/checkerboard.sp benches/mapping.sp \
	benches/trim_wiring.sp

.PHONY: all rtl netlists layout rules sim test pytest signoff crossings offset-yield offset-steps model-spread periphery \
	clean

all: rtl netlists layout

# compile the calibration logic for co-simulation
rtl: build/rtl/gemsift_cal_cosim.vvp

# The clock gate is the kit's own cell, read from the kit as a library. Icarus prints a
# 'sorry' line for each ifnone path of the kit's specify blocks, which it ignores anyway.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBRARY := -l $(CELL_VERILOG)/sg13g2_udp.v -l $(CELL_VERILOG)/sg13g2_stdcell.v

# Icarus 12 leaves the latch's delayed GATE undriven, so the gated clock would never pulse.
build/rtl/gemsift_cal_cosim.vvp: rtl/gemsift_cal.sv rtl/gemsift_cal_cosim.sv
	@iverilog -V 2>/dev/null | grep -Eq '^Icarus Verilog version (1[3-9]|[2-9][0-9])' \
		|| { echo "rtl: iverilog is older than Icarus 13"; exit 1; }
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^ $(CELL_LIBRARY)

# draw the data column into build/gds (the klayout module comes with the tools' own Python)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout:
	$(LAYOUT_PYTHON) layout/column.py build/gds

# regenerate the typed-out netlists and decks, and fail if they differ from the committed ones
netlists:
	$(PYTHON) circuits/gen_levels.py
	$(PYTHON) benches/gen_cal_logic.py benches/cal_logic.sp
	$(PYTHON) benches/gen_macro_benches.py
	$(PYTHON) benches/gen_trim_wiring.py
	git diff --exit-code -- $(GENERATED)

# the typical whole-macro bench
sim: all
	$(SIGNOFF) sim signoff/gemsift.toml typical --corner tt

pytest:
	$(PYTHON) -m pytest -v tests

# trim search over 100 samples at the two corners with the extreme steps, outside CI
YIELD_OUT ?= build/work/offset_yield
YIELD_JOBS ?= 8
offset-yield: layout
	$(SIGNOFF) sim signoff/gemsift.toml sa_offset --corner ss_hot,ff_cold --samples 100 \
		--out $(YIELD_OUT) -j $(YIELD_JOBS)

# local trim steps about each final code and across the 7-to-8 carry, on CI's 12 samples at the
# corners with the smallest and largest steps, outside CI
STEPS_OUT ?= build/work/offset_steps
STEPS_JOBS ?= 8
offset-steps: layout
	$(SIGNOFF) sim signoff/gemsift.toml sa_offset_steps --corner tt,ff_cold --samples 12 \
		--out $(STEPS_OUT) -j $(STEPS_JOBS)

# the read model with 30 mismatch copies in its die spread at sf_cold, to hold its total spread
# against the slice's 30 samples there, outside CI
SPREAD_OUT ?= build/work/model_spread
model-spread: layout
	$(SIGNOFF) sim signoff/gemsift.toml model_spread --corner sf_cold --out $(SPREAD_OUT)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS_OUT ?= build/work/crossings
CROSSING_BENCHES ?= read_snm sa_offset read_current replica_cap precharge_restore write_flip \
	sae_write_hold slice_read
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 \
		--corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --out $(CROSSINGS_OUT) -j 4

# slice cases of the periphery, outside CI: sense enable over mismatch, 40 % clock duty, and
# power-up with the clock stopped in each state of the unreset registers
PERIPHERY_OUT ?= build/work/periphery
periphery: all
	$(SIGNOFF) sim periphery/periphery.toml slice_read --corner sf_cold --samples 30 \
		--out $(PERIPHERY_OUT)/sae_mismatch -j 2
	$(SIGNOFF) sim periphery/periphery.toml duty_cycle --corner ss_hot \
		--out $(PERIPHERY_OUT)/duty_cycle -j 2
	$(SIGNOFF) sim periphery/periphery.toml power_up --corner ff_cold --at state=0,1,2,3 \
		--out $(PERIPHERY_OUT)/power_up -j 2

signoff: all
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# own measure of LU.b and the wide-metal spacing on the drawn column
rules: layout
	$(PYTHON) layout/rules.py build/gds/column.gds

# every check, as CI runs it
test: all pytest rules signoff
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build

# datasheet plots from signoff run folders, for example
#   signoff sim signoff/gemsift.toml slice_read --corner tt --out /tmp/plots-slice -j 1
#   signoff sim signoff/gemsift.toml sa_offset --corner tt --samples 4 --out /tmp/plots-offset -j 2
#   make plots PLOT_SLICE=/tmp/plots-slice PLOT_OFFSET=/tmp/plots-offset
# Each folder given makes its PNG in doc/, and a folder whose data is missing fails the target.
PLOT_SLICE ?=
PLOT_OFFSET ?=
PLOT_MODEL ?=
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(if $(PLOT_SLICE),--slice $(PLOT_SLICE)) \
		$(if $(PLOT_OFFSET),--offset $(PLOT_OFFSET)) $(if $(PLOT_MODEL),--model $(PLOT_MODEL))

# calibration logic bench and stock flow, each on its own
.PHONY: logic-bench logic-flow
LOGIC_OUT ?= build/work/logic_bench
logic-bench:
	$(SIGNOFF) sim signoff/gemsift.toml fsm_bench --out $(LOGIC_OUT) -j 1

logic-flow:
	bash flow/run_flow.sh
