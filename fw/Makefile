# ----------------------------------------------------------------------------
# Makefile  Bring-up routines: host objects and test mutants
# ----------------------------------------------------------------------------
# Portable flags only (no -march=native). -fexceptions lets the loop
# model's errors unwind through the routines when linked with the model.
CC      ?= cc
CFLAGS  ?= -std=c99 -O2 -Wall -Wextra -Wpedantic -Werror -fexceptions
BUILD   := ../build
OBJ     := $(BUILD)/obj/fw
SOURCES := climb_fw.c
HEADERS := climb_fw.h climb_hal.h climb_regs.h
MUTANTS := $(basename $(notdir $(wildcard mutants/*.patch)))

all: $(OBJ)/climb_fw.o

$(OBJ)/climb_fw.o: $(SOURCES) $(HEADERS)
	@mkdir -p $(OBJ)
	$(CC) $(CFLAGS) -c climb_fw.c -o $@

# a copy of the sources with one planted bug, for the tests only
mutants: $(foreach m,$(MUTANTS),$(OBJ)/mut-$(m)/climb_fw.o)

$(OBJ)/mut-%/climb_fw.o: mutants/%.patch $(SOURCES) $(HEADERS)
	rm -rf $(OBJ)/mut-$*
	mkdir -p $(OBJ)/mut-$*
	cp $(SOURCES) $(HEADERS) $(OBJ)/mut-$*/
	patch -s -p1 -d $(OBJ)/mut-$* < mutants/$*.patch
	$(CC) $(CFLAGS) -c $(OBJ)/mut-$*/climb_fw.c -o $@

clean:
	rm -rf $(OBJ)

.PHONY: all mutants clean
