# climb-tile loop model and analysis. `make` builds ../build/bin/loopcalc;
# `make test` builds and runs its tests, which end with a line
# "N passed, N failed" and exit non-zero on any failure.
# Portable flags only (no -march=native).
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD    := ../build
OBJ      := $(BUILD)/obj/model
LOOPCALC := $(BUILD)/bin/loopcalc
TESTLC   := $(OBJ)/test_loopcalc

all: $(LOOPCALC)

$(OBJ)/%.o: %.cpp loopcalc.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(LOOPCALC): $(OBJ)/loopcalc.o $(OBJ)/loopcalc_main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTLC): $(OBJ)/loopcalc.o $(OBJ)/test_loopcalc.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(LOOPCALC) $(TESTLC)
	$(TESTLC) $(abspath $(LOOPCALC))

clean:
	rm -rf $(OBJ) $(LOOPCALC)

.PHONY: all test clean
