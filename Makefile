PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := ss,0,0.6,0.6 ff,70,0.75,0 tt,25,0.65,0.65 fs,0,0.6,0.6 sf,70,0.6,0

.PHONY: all netlists benches slice check-generated test model-test signoff devices layout picture crossings clean

all: netlists benches

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/generate_netlists.py --out spice

benches:
	$(PYTHON) scripts/generate_benches.py --out benches

# the slice follows spice/botkeep.sp and spice/botkeep_array.sp, so remake it after either
slice:
	$(PYTHON) scripts/generate_slice.py --out .

# Regenerates into build/ and fails if a committed file differs.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/spice build/generated/benches
	$(PYTHON) scripts/generate_netlists.py --out build/generated/spice
	$(PYTHON) scripts/generate_benches.py --out build/generated/benches
	$(PYTHON) scripts/generate_slice.py --out build/generated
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

# MODEL
# the testbench reads the committed tt parameters; vvp exits non-zero on $fatal
MODEL_PARAMETERS := tests/cases/model_params_tt.txt

model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/botkeep_tb.vvp model/botkeep.sv model/botkeep_tb.sv
	vvp -n build/model/botkeep_tb.vvp +botkeep_params=$(MODEL_PARAMETERS) > build/model/botkeep_tb.log; \
	status=$$?; cat build/model/botkeep_tb.log; \
	test $$status -eq 0 && grep -q '^botkeep_tb: PASS' build/model/botkeep_tb.log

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

# CROSSINGS
# qcrit, read, write and standby once at the crossings of the specification's ranges, outside CI.
# signoff sim exits non-zero when a row is missed; the loops go on, so the table holds every corner
# before the target fails.
CROSSINGS := crossings/botkeep_crossings.toml
SUPPLY_CROSSINGS := ss_cold_high ss_hot_low ff_hot_low ff_cold_high
PASSIVE_CROSSINGS := ss_low_passives ff_high_passives

crossings: layout
	rm -rf build/crossings && mkdir -p build/crossings
	echo "# Crossings on commit $$(git describe --always --dirty)" > build/crossings/table.md
	status=0; \
	for corner in $(SUPPLY_CROSSINGS); do \
	  signoff sim $(CROSSINGS) qcrit read write standby --corner $$corner -j 2 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 || status=1; \
	done; \
	for corner in $(PASSIVE_CROSSINGS); do \
	  signoff sim $(CROSSINGS) qcrit write --corner $$corner -j 2 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 || status=1; \
	done; \
	for corner in $(SUPPLY_CROSSINGS) $(PASSIVE_CROSSINGS); do \
	  printf '\n## %s\n\n' $$corner; cat build/crossings/$$corner/spec/table.md || status=1; \
	done >> build/crossings/table.md; \
	cat build/crossings/table.md; \
	exit $$status

clean:
	rm -rf build spec
