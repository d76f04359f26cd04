PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := ss,0,0.6,0.6 ff,70,0.75,0 tt,25,0.65,0.65 fs,0,0.6,0.6 sf,70,0.6,0

.PHONY: all netlists benches check-generated test signoff devices layout picture clean

all: netlists benches

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/generate_netlists.py --out spice

benches:
	$(PYTHON) scripts/generate_benches.py --out benches

# Regenerates into build/ and fails if a committed file differs.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/spice build/generated/benches
	$(PYTHON) scripts/generate_netlists.py --out build/generated/spice
	$(PYTHON) scripts/generate_benches.py --out build/generated/benches
	for file in build/generated/spice/*.sp; do diff -q $$file spice/$$(basename $$file) || exit 1; done
	for file in build/generated/benches/*.sp; do diff -q $$file benches/$$(basename $$file) || exit 1; done

# LAYOUT
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/botkeep_tile.tcl

# The picture in the layout notes, from the GDS that make layout wrote
picture:
	klayout -zz -r scripts/tile_picture.py -rd gds=build/layout/botkeep_tile.gds -rd png=doc/tile.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DEVICE CHECK
# on current at ss 0 C, 0.6 V and off current at ff 70 C, 0.75 V for each flavour and length used
devices:
	mkdir -p build/devices
	for corner in $(CORNERS); do \
	  set -- $$(echo $$corner | tr , ' '); \
	  printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param supply=%s gate_level=%s\n' $$1 $$2 $$3 $$4 > build/devices/corner.sp; \
	  echo "$$1 $$2 C, drain $$3 V, gate $$4 V"; \
	  (cd build/devices && ngspice -b ../../benches/devices/device_check.sp 2>&1 | grep 'nA/um') || exit 1; \
	done

clean:
	rm -rf build spec
