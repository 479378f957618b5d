# ----------------------------------------------------------------------------
# Makefile  Loop analysis: build, tests and the window sweep
# ----------------------------------------------------------------------------
# Portable flags only (no -march=native)
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD    := ../build
OBJ      := $(BUILD)/obj/model
LOOPCALC := $(BUILD)/bin/loopcalc
TESTLC   := $(OBJ)/test_loopcalc
LIBOBJ   := $(OBJ)/loopcalc.o $(OBJ)/sweep.o

# sweep inputs: the VCO's gain table, the pump and filter tables, K
GAIN   ?=
PUMP   ?= cp_pump.csv
FILTER ?= lpf_corners.csv
K      ?= 233
CASES  ?= $(BUILD)/run/loop-sweep-cases.csv

all: $(LOOPCALC)

$(OBJ)/%.o: %.cpp loopcalc.hpp sweep.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LOOPCALC): $(LIBOBJ) $(OBJ)/loopcalc_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTLC): $(LIBOBJ) $(OBJ)/test_loopcalc.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(LOOPCALC) $(TESTLC)
	$(TESTLC) $(abspath $(LOOPCALC))

# bandwidth, phase margin and kick over the window
sweep: $(LOOPCALC)
	@[ -n "$(GAIN)" ] || { echo "make sweep: give the VCO's gain table, GAIN=CSV" >&2; exit 1; }
	@mkdir -p $(dir $(CASES))
	$(LOOPCALC) --sweep --gain $(GAIN) --pump $(PUMP) --filter $(FILTER) --k $(K) --cases $(CASES)

# the K that centres the bandwidth rows
choose-k: $(LOOPCALC)
	@[ -n "$(GAIN)" ] || { echo "make choose-k: give the VCO's gain table, GAIN=CSV" >&2; exit 1; }
	$(LOOPCALC) --sweep --gain $(GAIN) --pump $(PUMP) --filter $(FILTER) --choose-k 64:1023

# the filter as drawn at each corner and temperature (benches/lpf.sp): the
# kit's corner and temperature shifts of res_high_po and cap_mim_m3_1. C3
# adds the VCO's input (C3X), which lpf.spice leaves outside.
FILTER_POINTS := tt:-40 tt:27 tt:125 ss:-40 ss:125 ff:-40 ff:125
C3X := 21e-15
RUNS := $(abspath $(BUILD))/run
DASH := ----------------------------------------------------------------------------
filter-table:
	@set -e; out=$(FILTER).new; \
	printf '# %s\n# lpf_corners.csv  Loop filter as drawn at each corner\n# %s\n' $(DASH) $(DASH) > $$out; \
	echo "corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f" >> $$out; \
	for p in $(FILTER_POINTS); do c=$${p%%:*}; t=$${p#*:}; d=$(RUNS)/cp-lpf-$$c-T$$t; \
	  RUN_DIR=$$d ../benches/run ../benches/lpf.sp $$c $$t; \
	  awk -v c=$$c -v t=$$t -v x=$(C3X) '$$2 == "=" { v[$$1] = $$3 } \
	    END { n = split("r2_kohm c1_pf c2_pf r3_kohm c3_pf", k, " "); \
	          for (i = 1; i <= n; i++) if (!(k[i] in v)) { print "no " k[i] > "/dev/stderr"; exit 1 } \
	          printf "%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g\n", c, t, v["r2_kohm"] * 1e3, v["c1_pf"] * 1e-12, \
	                 v["c2_pf"] * 1e-12, v["r3_kohm"] * 1e3, v["c3_pf"] * 1e-12 + x }' $$d/run.log >> $$out; \
	done; mv $$out $(FILTER)

# the pump tables of benches/cp.sh at the corners (add the crossings' runs,
# cp-ss-T-40 and cp-ff-T125-V1.71, once made), gathered
PUMP_RUNS ?= cp-tt cp-ss cp-ff
pump-table:
	@set -e; out=$(PUMP).new; \
	printf '# %s\n# cp_pump.csv  Pump current against code, IR and OUT\n# %s\n' $(DASH) $(DASH) > $$out; \
	echo "corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a" >> $$out; \
	for r in $(PUMP_RUNS); do f=$(RUNS)/$$r/cp_pump.csv; [ -s $$f ] || { echo "no $$f" >&2; exit 1; }; \
	  tail -n +2 $$f >> $$out; done; mv $$out $(PUMP)

clean:
	rm -rf $(OBJ) $(LOOPCALC)

.PHONY: all test sweep choose-k filter-table pump-table clean
