# climb-tile: per-tile clock PLL, SKY130.
#   make            build the C++ measurements and loop analysis
#   make loop       the main job: the whole transistor loop at tt, printing its figures
#   make test       unit tests of meas/ and model/, then `signoff run signoff/climb.toml` whole
#   make bench B=cp [C=tt] [T=27] [V=1.8]   one block bench at one corner (benches/B.sp)
#   make vco|duty [C=tt]                    a sign-off bench by hand at one corner
#   make corners    the VCO bench at all six corner-temperature points (a longer sweep)
SHELL := bash
C ?= tt

.PHONY: all tools test unit signoff loop bench vco duty corners clean
all: tools
tools:
	$(MAKE) -C meas
	$(MAKE) -C model

unit: tools
	$(MAKE) -C meas test
	$(MAKE) -C model test

signoff: tools
	signoff run signoff/climb.toml

test: unit signoff

loop: tools
	bash benches/loop.sh $(C)

vco: tools
	bash benches/vco.sh $(C) $(T)

duty: tools
	bash benches/duty.sh $(C)

bench:
	benches/run benches/$(B).sp $(C) $(T) $(V)

corners: tools
	for c in tt ss ff; do for t in -40 125; do bash benches/vco.sh $$c $$t || exit 1; done; done

clean:
	rm -rf build
