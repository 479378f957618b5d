# ----------------------------------------------------------------------------
# Makefile  Lint, synthesis and tests of climb_ctrl
# ----------------------------------------------------------------------------
SHELL := bash
.SHELLFLAGS := -o pipefail -c
TOP     := climb_ctrl
SOURCES := $(sort $(wildcard *.sv))
ROOT    := ..
BUILD   := $(ROOT)/build/rtl
CASES   := $(ROOT)/tests/cases
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all lint synth test unit ctrl reset-test test-reset-x clean
all: lint synth test reset-test test-reset-x

$(BUILD):
	mkdir -p $@

# Verilator, every warning
lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)
	@echo "lint: clean"

# generic synthesis: no latches, cell count
NO_LATCH := t:$$_DLATCH* t:$$_DLATCHSR* t:$$dlatch* t:$$_SR_* t:$$sr
SYNTH := read_slang $(SOURCES) --top $(TOP); synth -top $(TOP); \
  select -assert-none $(NO_LATCH); tee -q -o $(BUILD)/synth.stat stat
synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p '$(SYNTH)'
	@cells=$$(sed -n 's/^ *\([0-9][0-9]*\) cells$$/\1/p' $(BUILD)/synth.stat | head -n 1); \
	flops=$$(grep -E '\$$_(S?DFF|DFFE)' $(BUILD)/synth.stat | awk '{ n += $$1 } END { print n + 0 }'); \
	[ -n "$$cells" ] || { echo "synth: no cell count"; exit 1; }; \
	echo "synth: $$cells cells, $$flops flip-flops, no latches"

# trim rule, decoder, feedback count; then directed checks around the ring model
test: unit ctrl
unit: | $(BUILD)
	$(IVERILOG) -o $(BUILD)/unit.vvp -s unit_tb $(CASES)/unit_tb.sv $(SOURCES)
	vvp -n $(BUILD)/unit.vvp | tee $(BUILD)/unit.log | grep -E '^(FAIL|trimcalc|dither|window_watch|track|regs|unit)'
ctrl: | $(BUILD)
	$(IVERILOG) -I $(CASES) -o $(BUILD)/ctrl.vvp -s ctrl_tb $(CASES)/vco_model.sv $(CASES)/ctrl_tb.sv $(SOURCES)
	vvp -n $(BUILD)/ctrl.vvp | tee $(BUILD)/ctrl.log | grep -E '^(FAIL|ctrl|power-up cycles)'

# the sign-off bench's reset test
reset-test:
	cd $(ROOT) && bash benches/logic.sh rtl build/rtl/reset-test

# the reset test must see the planted fault
reset-x := $(BUILD)/reset-x
test-reset-x: | $(BUILD)
	rm -rf $(reset-x) && mkdir -p $(reset-x)/rtl
	cp $(SOURCES) $(reset-x)/rtl/
	patch -s -p1 -d $(reset-x) < $(ROOT)/tests/faults/reset_x.patch
	cd $(ROOT) && bash benches/logic.sh build/rtl/reset-x/rtl build/rtl/reset-x/run | tee build/rtl/reset-x/figures.txt
	@n=$$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$$/\1/p' $(reset-x)/figures.txt); \
	if [ -n "$$n" ] && [ "$$n" -gt 0 ]; then \
	  echo "test-reset-x: the planted fault shows, reset_unknown_outputs = $$n"; \
	else \
	  echo "test-reset-x: FAIL, the planted fault was not seen"; exit 1; \
	fi

clean:
	rm -rf $(BUILD)
