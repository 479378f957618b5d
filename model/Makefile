# ----------------------------------------------------------------------------
# Makefile  Loop analysis and loop model: build, tests, sweep
# ----------------------------------------------------------------------------
# Portable flags only (no -march=native)
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD    := ../build
OBJ      := $(BUILD)/obj/model
LOOPCALC := $(BUILD)/bin/loopcalc
TESTLC   := $(OBJ)/test_loopcalc
LIBOBJ   := $(OBJ)/loopcalc.o $(OBJ)/sweep.o
HEADERS  := $(wildcard *.hpp)

# the event-driven model around the Verilated logic
VERILATOR ?= verilator
RTL      := $(sort $(wildcard ../rtl/*.sv))
VLT      := $(OBJ)/vlt
VLT_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VLT_INC  := -isystem $(VLT) -isystem $(VLT_ROOT)/include -isystem $(VLT_ROOT)/include/vltstd
VLT_LIBS := $(VLT)/libVclimb_ctrl.a $(VLT)/libverilated.a
LOOPSIM  := $(BUILD)/bin/loopsim
TESTLS   := $(OBJ)/test_loopsim
SIMOBJ   := $(OBJ)/fit.o $(OBJ)/vcofit.o $(OBJ)/pumpfit.o $(OBJ)/filter.o \
            $(OBJ)/loopsim.o $(OBJ)/ctrl.o $(OBJ)/cases.o

# the jitter estimate by source (benches/jitter.sh)
JITTER   := $(BUILD)/bin/jitter
TESTJT   := $(OBJ)/test_jitter
JITOBJ   := $(OBJ)/fit.o $(OBJ)/vcofit.o $(OBJ)/pumpfit.o $(OBJ)/filter.o $(OBJ)/jitter.o

# the logic's self-checking bench around the model
LOGICB   := $(BUILD)/bin/logic_bench
TESTLB   := $(OBJ)/test_logic_bench
FIT_TT   ?= ../tests/cases/fit-tt

# the bring-up routines (fw/) on the model through the register shim
FW       := ../fw
FWOBJ    := $(BUILD)/obj/fw
BRINGUP  := $(BUILD)/bin/bringup
TESTBU   := $(OBJ)/test_bringup
BUOBJ    := $(OBJ)/bringup_bus.o $(OBJ)/bringup_cases.o
MUTANTS  := $(basename $(notdir $(wildcard $(FW)/mutants/*.patch)))
FW_INC   := -I$(FW)

# sweep inputs: the VCO's gain table, the pump and filter tables, K
GAIN   ?= vco_gain.csv
PUMP   ?= cp_pump.csv
FILTER ?= lpf_corners.csv
K      ?= 290
CASES  ?= $(BUILD)/run/loop-sweep-cases.csv

all: $(LOOPCALC) $(LOOPSIM) $(LOGICB) $(JITTER) $(BRINGUP)

$(OBJ)/%.o: %.cpp $(HEADERS)
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

# climb_ctrl through Verilator, its own make at -O2
$(VLT)/Vclimb_ctrl.h: $(RTL)
	@[ -n "$(VLT_ROOT)" ] || { echo "model: verilator not found" >&2; exit 1; }
	rm -rf $(VLT)
	$(VERILATOR) --cc --no-timing -Wno-fatal --top-module climb_ctrl -Mdir $(VLT) $(RTL)
$(VLT)/libVclimb_ctrl.a: $(VLT)/Vclimb_ctrl.h
	$(MAKE) -s -C $(VLT) -f Vclimb_ctrl.mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2
$(VLT)/libverilated.a: $(VLT)/libVclimb_ctrl.a

$(OBJ)/ctrl.o $(OBJ)/cases.o $(OBJ)/test_loopsim.o: $(VLT)/Vclimb_ctrl.h
$(OBJ)/ctrl.o: ctrl.cpp $(HEADERS)
	$(CXX) $(CXXFLAGS) $(VLT_INC) -c $< -o $@

$(OBJ)/logic_bench.o $(OBJ)/test_logic_bench.o: $(VLT)/Vclimb_ctrl.h
$(OBJ)/logic_bench.o: logic_bench.cpp $(HEADERS)
	$(CXX) $(CXXFLAGS) $(VLT_INC) -c $< -o $@

$(LOGICB): $(LIBOBJ) $(SIMOBJ) $(OBJ)/logic_bench.o $(OBJ)/logic_bench_main.o $(VLT_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(TESTLB): $(LIBOBJ) $(SIMOBJ) $(OBJ)/logic_bench.o $(OBJ)/test_logic_bench.o $(VLT_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(LOOPSIM): $(LIBOBJ) $(SIMOBJ) $(OBJ)/loopsim_main.o $(VLT_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(TESTLS): $(LIBOBJ) $(SIMOBJ) $(OBJ)/test_loopsim.o $(VLT_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(LOOPCALC): $(LIBOBJ) $(OBJ)/loopcalc_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(JITTER): $(LIBOBJ) $(JITOBJ) $(OBJ)/jitter_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTJT): $(LIBOBJ) $(JITOBJ) $(OBJ)/test_jitter.o
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTLC): $(LIBOBJ) $(OBJ)/test_loopcalc.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(LOOPCALC) $(LOOPSIM) $(TESTLC) $(TESTLS) test-logic-bench $(TESTJT) $(JITTER) test-bringup
	$(TESTLC) $(abspath $(LOOPCALC))
	$(TESTLS)
	$(TESTJT) $(abspath $(JITTER))

# the routines compiled from fw/, linked with the model through the shim
FW_SRC   := $(FW)/climb_fw.c $(wildcard $(FW)/*.h) $(FW)/Makefile
$(FWOBJ)/climb_fw.o: $(FW_SRC)
	$(MAKE) -s -C $(FW) all
$(FWOBJ)/mut-%/climb_fw.o: $(FW)/mutants/%.patch $(FW_SRC)
	$(MAKE) -s -C $(FW) $@
$(BUOBJ) $(OBJ)/bringup_main.o $(OBJ)/test_bringup.o: $(VLT)/Vclimb_ctrl.h $(wildcard $(FW)/*.h)
$(OBJ)/bringup_%.o: bringup_%.cpp $(HEADERS)
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) $(VLT_INC) $(FW_INC) -c $< -o $@
$(OBJ)/test_bringup.o: test_bringup.cpp $(HEADERS)
	$(CXX) $(CXXFLAGS) $(VLT_INC) $(FW_INC) -c $< -o $@

bringup: $(BRINGUP)
$(BRINGUP): $(LIBOBJ) $(SIMOBJ) $(BUOBJ) $(OBJ)/bringup_main.o $(FWOBJ)/climb_fw.o $(VLT_LIBS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

# one binary a planted bug (fw/mutants), for the tests only
$(OBJ)/bringup-mut-%: $(LIBOBJ) $(SIMOBJ) $(BUOBJ) $(OBJ)/bringup_main.o $(FWOBJ)/mut-%/climb_fw.o $(VLT_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@
$(TESTBU): $(LIBOBJ) $(SIMOBJ) $(BUOBJ) $(OBJ)/test_bringup.o $(FWOBJ)/climb_fw.o $(VLT_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

test-bringup: $(TESTBU) $(BRINGUP) $(foreach m,$(MUTANTS),$(OBJ)/bringup-mut-$(m))
	$(TESTBU) $(abspath $(BRINGUP)) $(abspath $(OBJ)) $(abspath $(FIT_TT)) $(MUTANTS)

# the logic bench: known answers of its functions and its command
logic-bench: $(LOGICB)
test-logic-bench: $(TESTLB) $(LOGICB)
	$(TESTLB) $(abspath $(LOGICB)) $(abspath $(FIT_TT))

# bandwidth, phase margin and kick over the window
sweep: $(LOOPCALC)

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
	printf '# %s\n# lpf_corners.csv  Loop filter as drawn at each corner\n# %s\n# generated by make -C model filter-table (benches/lpf.sp)\n' $(DASH) $(DASH) > $$out; \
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
	printf '# %s\n# cp_pump.csv  Pump current against code, IR and OUT\n# %s\n# generated by make -C model pump-table (benches/cp.sh)\n' $(DASH) $(DASH) > $$out; \
	echo "corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a" >> $$out; \
	for r in $(PUMP_RUNS); do f=$(RUNS)/$$r/cp_pump.csv; [ -s $$f ] || { echo "no $$f" >&2; exit 1; }; \
	  tail -n +2 $$f >> $$out; done; mv $$out $(PUMP)

clean:
	rm -rf $(OBJ) $(FWOBJ) $(LOOPCALC) $(LOOPSIM) $(LOGICB) $(JITTER) $(BRINGUP)

.PHONY: all test logic-bench bringup test-bringup test-logic-bench sweep choose-k filter-table pump-table clean
