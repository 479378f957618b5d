# ----------------------------------------------------------------------------
# Makefile  Build, tests and benches of climb-tile
# ----------------------------------------------------------------------------
SHELL := bash
C ?= tt

.PHONY: all tools test unit signoff loop model bench vco duty logic flow corners crossings layout extract clean
all: tools

# measurements and loop analysis
tools:
	$(MAKE) -C meas
	$(MAKE) -C model

# unit tests: meas, model, the logic's lint, synthesis and tests
unit: tools
	$(MAKE) -C meas test
	$(MAKE) -C model test
	$(MAKE) -C rtl all
	bash tests/merge_fingers.sh

# the drawn VCO's own sign-off (DRC, LVS, reach, its layout fault) beside
# the whole specification's, its report printed after. Benches at once:
# two fewer than cores; their ngspice runs share the cores' slots
# (benches/run), as a run that shares a core with another reads up to 1.8
# times its CPU (eight against sixteen runs, doc/notes/extraction.md)
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
JOBS := $(shell n=$(CORES); echo $$(( n > 3 ? n - 2 : 1 )))
VCO_JOBS := $(shell n=$(CORES); echo $$(( n > 3 ? 2 : 1 )))
signoff: tools extract
	mkdir -p build; signoff run -j $(VCO_JOBS) signoff/vco.toml > build/signoff-vco.log 2>&1 & pid=$$!; \
	  signoff run -j $(JOBS) signoff/climb.toml; rc=$$?; wait $$pid || rc=1; \
	  echo "== signoff/vco.toml"; cat build/signoff-vco.log; exit $$rc

test: unit signoff

# sign-off benches by hand at one corner (N: the loop's divide ratio)
N ?= 32
loop: tools
	bash benches/model.sh loop $(C) $(N)

model: tools
	bash benches/model.sh $(C)

vco: tools
	bash benches/vco.sh $(C) $(T)

duty: tools
	bash benches/duty.sh $(C)

logic:
	bash benches/logic.sh

# the logic through the stock OpenROAD flow, in build/flow; then the
# routed block's picture (doc/plots/flow_layout.png, 32 colours)
FLOW_RESULTS := build/flow/results/sky130hd/climb_ctrl/base
flow:
	bash flow/run.sh
	CLIMB_ODB=$(FLOW_RESULTS)/6_final.odb CLIMB_PNG=build/flow/layout.png QT_QPA_PLATFORM=offscreen \
	  openroad -no_init -no_splash -exit flow/layout.tcl >build/flow/layout.log 2>&1
	convert build/flow/layout.png -colors 32 doc/plots/flow_layout.png

# one block bench: make bench B=cp C=ss T=-40 V=1.71
bench:
	benches/run benches/$(B).sp $(C) $(T) $(V)

# longer sweep: the VCO at all six corner-temperature points
corners: tools
	for c in tt ss ff; do for t in -40 125; do bash benches/vco.sh $$c $$t || exit 1; done; done

# the drawn VCO and bias block: build/layout/vco.gds (layout/vco.tcl sources
# layout/vco_bank.tcl) and build/layout/bias.gds (layout/bias.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl < /dev/null > magic.log 2>&1
	@grep -q '^vco: bbox' build/layout/magic.log && test -s build/layout/vco.gds \
	  || { tail -n 20 build/layout/magic.log; echo "layout: no vco.gds (build/layout/magic.log)" >&2; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bias.tcl < /dev/null > magic-bias.log 2>&1
	@grep -q '^bias: bbox' build/layout/magic-bias.log && test -s build/layout/bias.gds \
	  || { tail -n 20 build/layout/magic-bias.log; echo "layout: no bias.gds (build/layout/magic-bias.log)" >&2; exit 1; }

# the drawn VCO's extraction (Magic's, written by signoff extract) with its
# parallel fingers merged: build/layout/vco_ext.spice, which every bench
# simulates (signoff/vco.toml, signoff/climb.toml)
extract: layout
	signoff extract -D vco_ext= --out build/extract/log --to build/extract signoff/vco.toml vco
	python3 tools/merge_fingers.py build/extract/vco.spice build/layout/vco_ext.spice

# outside CI: each block's short bench at the four crossings
crossings: tools
	bash benches/crossings.sh

clean:
	rm -rf build
