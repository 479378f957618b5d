# ----------------------------------------------------------------------------
# Makefile  Build and tests of the measurements
# ----------------------------------------------------------------------------
# portable flags only (no -march=native)
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD    := ../build
OBJ      := $(BUILD)/obj/meas
BIN      := $(BUILD)/bin/meas
TESTBIN  := $(OBJ)/test_meas

all: $(BIN)

$(OBJ)/%.o: %.cpp meas.hpp
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BIN): $(OBJ)/meas.o $(OBJ)/main.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTBIN): $(OBJ)/meas.o $(OBJ)/test_meas.o
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(BIN) $(TESTBIN)
	$(TESTBIN) $(abspath $(BIN))

clean:
	rm -rf $(OBJ) $(BIN)

.PHONY: all test clean
