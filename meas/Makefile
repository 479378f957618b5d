# climb-tile measurements. `make` builds ../build/bin/meas; `make test`
# builds and runs the tests (library API and command line), which end with
# a line "N passed, N failed" and exit non-zero on any failure.
# Portable flags only (no -march=native).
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
