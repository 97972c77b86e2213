# Gemsift build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
GENERATED := circuits/column.sp circuits/macro.sp benches/cal_logic.sp benches/typical.sp benches/checkerboard.sp

.PHONY: all rtl netlists sim test pytest signoff clean

all: rtl netlists

# compile the calibration logic for co-simulation
rtl: build/rtl/gemsift_cal_cosim.vvp

build/rtl/gemsift_cal_cosim.vvp: rtl/gemsift_cal.sv rtl/gemsift_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# regenerate the typed-out netlists and decks, and fail if they differ from the committed ones
netlists:
	$(PYTHON) circuits/gen_levels.py
	$(PYTHON) benches/gen_cal_logic.py benches/cal_logic.sp
	$(PYTHON) benches/gen_macro_benches.py
	git diff --exit-code -- $(GENERATED)

# the typical whole-macro bench
sim: all
	$(SIGNOFF) sim signoff/gemsift.toml typical --corner tt

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# every check, as CI runs it
test: all pytest signoff
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build
