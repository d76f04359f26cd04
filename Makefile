PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := ss,0,0.6,0.6 ff,70,0.75,0 tt,25,0.65,0.65 fs,0,0.6,0.6 sf,70,0.6,0

.PHONY: all netlists benches slice cell-leakage retention-benches retention-study check-generated test model-test signoff devices layout extraction picture \
	array-cost crossings qcrit-without-mim qcrit-drawn-without-mim qcrit-with-mim datasheet-runs plots clean

all: netlists benches

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/generate_netlists.py --out spice

benches:
	$(PYTHON) scripts/generate_benches.py --out benches

# the cell leakage bench types out the devices of spice/botkeep_bitcell.sp
cell-leakage:
	$(PYTHON) scripts/generate_cell_leakage.py --out benches

# DEEP RETENTION STUDY
# A 32-cell slice of the array with each attempt's rail devices, outside CI. The benches are typed
# out from the cell netlist; each run leaves its figures in build/retention/NAME/spec/values.csv.
RETENTION := benches/retention/retention.toml
RETENTION_CORNERS := tt,ss,ff,sf,fs
RETENTION_ATTEMPTS := rails_today lowered_rail raised_source lowered_rail_wide

retention-benches:
	$(PYTHON) scripts/generate_retention.py --out benches/retention

retention-study:
	rm -rf build/retention && mkdir -p build/retention
	status=0; \
	for attempt in $(RETENTION_ATTEMPTS); do \
	  signoff sim $(RETENTION) $${attempt}_sleep --corner $(RETENTION_CORNERS) -j 2 \
	    --out build/retention/$${attempt}_sleep > build/retention/$${attempt}_sleep.log 2>&1 || status=1; \
	  signoff sim $(RETENTION) $${attempt}_write --corner ss,fs -j 2 \
	    --out build/retention/$${attempt}_write > build/retention/$${attempt}_write.log 2>&1 || status=1; \
	done; \
	signoff sim $(RETENTION) pull_up_body --corner ff --out build/retention/pull_up_body \
	  > build/retention/pull_up_body.log 2>&1 || status=1; \
	signoff sim $(RETENTION) header_flavours --corner ss,ff -j 2 --out build/retention/header_flavours \
	  > build/retention/header_flavours.log 2>&1 || status=1; \
	for attempt in $(RETENTION_ATTEMPTS); do \
	  for kind in sleep write; do cat build/retention/$${attempt}_$$kind/spec/values.csv || status=1; done; \
	done; \
	cat build/retention/pull_up_body/spec/values.csv build/retention/header_flavours/spec/values.csv || status=1; \
	exit $$status

# the slice follows spice/botkeep.sp and spice/botkeep_array.sp, so remake it after either
slice:
	$(PYTHON) scripts/generate_slice.py --out .

# Regenerates into build/ and fails if a committed file differs.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/spice build/generated/benches
	$(PYTHON) scripts/generate_netlists.py --out build/generated/spice
	$(PYTHON) scripts/generate_benches.py --out build/generated/benches
	$(PYTHON) scripts/generate_slice.py --out build/generated
	$(PYTHON) scripts/generate_cell_leakage.py --out build/generated/benches
	$(PYTHON) scripts/generate_retention.py --out build/generated/retention
	for file in build/generated/retention/*.sp; do diff -q $$file benches/retention/$$(basename $$file) || exit 1; done
	for file in build/generated/spice/*.sp; do diff -q $$file spice/$$(basename $$file) || exit 1; done
	for file in build/generated/benches/*.sp; do diff -q $$file benches/$$(basename $$file) || exit 1; done

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(MAGIC) layout/botkeep_tile.tcl
	$(MAGIC) layout/botkeep_array.tcl

# The macro's benches take the array's extraction with its couplings under 0.1 fF grounded at
# both nets, which keeps every net's load and cuts a whole-macro run's time by about a fifth.
extraction:
	signoff extract signoff/botkeep_array.toml botkeep_array
	$(PYTHON) -m botkeep.reduce_extraction build/extracted/botkeep_array.spice build/extracted/botkeep_array_reduced.spice

# The pictures in the layout notes, from the GDS that make layout wrote
picture:
	klayout -zz -r scripts/tile_picture.py -rd gds=build/layout/botkeep_tile.gds -rd png=doc/tile.png
	klayout -zz -r scripts/tile_picture.py -rd gds=build/layout/botkeep_array.gds -rd png=doc/array.png

# The CPU time and memory that the extracted array adds to a read at ss, outside CI
array-cost:
	rm -rf build/array-cost
	signoff sim signoff/botkeep.toml read --corner ss --schematic --out build/array-cost/schematic
	signoff sim signoff/botkeep.toml read --corner ss --out build/array-cost/extracted
	$(PYTHON) -m botkeep.run_cost compare build/array-cost/schematic build/array-cost/extracted

test: model-test
	$(PYTHON) -m pytest -q tests

# MODEL
# the testbench reads the committed tt parameters; vvp exits non-zero on $fatal, and a wake-up
# violation prints an $error line
MODEL_PARAMETERS := tests/cases/model_params_tt.txt

model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/botkeep_tb.vvp model/botkeep.sv model/botkeep_tb.sv
	vvp -n build/model/botkeep_tb.vvp +botkeep_params=$(MODEL_PARAMETERS) > build/model/botkeep_tb.log; \
	status=$$?; cat build/model/botkeep_tb.log; \
	test $$status -eq 0 && grep -q '^botkeep_tb: PASS' build/model/botkeep_tb.log && ! grep -q '^ERROR' build/model/botkeep_tb.log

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

# DATASHEET
# Sweeps for the datasheet, outside CI. Each sweep has its own signoff --out folder under
# build/datasheet, with the commit it ran on, and the plot script reads its spec/values.csv.
# signoff sim exits non-zero when a row is missed, which is expected off the specification's rail,
# so a sweep goes on and the plot script's check fails the target if any point lacks its figure.
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt,ss,ff,sf,fs
SWEEP := signoff sim signoff/botkeep.toml -j 3 --samples 0
WITHOUT_MIM := $(DATASHEET)/without_mim
COMMIT := $(shell git describe --always --dirty)

# The copy keeps every transistor and every extracted wiring capacitance and loses the 30 MIM
# devices of the core and the dummy ring. The configuration takes the locked corners and rows.
define WITHOUT_MIM_CONFIG
include = "signoff/botkeep.limits.toml"

[library]
cells = ["botkeep_tile"]
schematic = "$(WITHOUT_MIM)/{cell}.spice"

[[bench]]
name = "qcrit"
command = "python3 -m botkeep.qcrit"
cell = ["botkeep_tile"]
endef
export WITHOUT_MIM_CONFIG

qcrit-without-mim: layout
	signoff extract signoff/botkeep_tile.toml botkeep_tile
	rm -rf $(WITHOUT_MIM) && mkdir -p $(WITHOUT_MIM)
	awk '/^[^+]/ {skip = /cap_mim_m3_1/} !skip' build/extracted/botkeep_tile.spice > $(WITHOUT_MIM)/botkeep_tile.spice
	with=$$(grep -ci cap_mim build/extracted/botkeep_tile.spice); \
	without=$$(grep -ci cap_mim $(WITHOUT_MIM)/botkeep_tile.spice); \
	transistors=$$(grep -ci 'fet_01v8' $(WITHOUT_MIM)/botkeep_tile.spice); \
	echo "MIM devices: $$with extracted, $$without in the copy; transistors in the copy: $$transistors" \
	  | tee $(WITHOUT_MIM)/devices.txt; \
	[ "$$with" -eq 30 ] && [ "$$without" -eq 0 ] && [ "$$transistors" -eq 240 ]
	echo "$$WITHOUT_MIM_CONFIG" > $(DATASHEET)/without_mim.toml
	signoff sim $(DATASHEET)/without_mim.toml qcrit -j 3 --samples 0 --corner $(DATASHEET_CORNERS) \
	  --out $(DATASHEET)/qcrit_without_mim > $(DATASHEET)/qcrit_without_mim.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/qcrit_without_mim/commit
	$(PYTHON) scripts/plot_datasheet.py --check qcrit_without_mim

# The cell drawn without its MIM: the planted fault's patch, applied to a copy of the committed
# files, takes the capacitor, its plates and their vias out of the schematic and the layout alike.
DRAWN_WITHOUT_MIM := $(DATASHEET)/drawn_without_mim

qcrit-drawn-without-mim:
	rm -rf $(DRAWN_WITHOUT_MIM) && mkdir -p $(DRAWN_WITHOUT_MIM)
	git ls-files -z | xargs -0 cp --parents -t $(DRAWN_WITHOUT_MIM)
	patch -p1 -d $(DRAWN_WITHOUT_MIM) < tests/faults/mim_left_out.patch
	$(MAKE) -C $(DRAWN_WITHOUT_MIM) layout
	cd $(DRAWN_WITHOUT_MIM) && signoff sim signoff/botkeep.toml qcrit -j 3 --samples 0 \
	  --corner $(DATASHEET_CORNERS) --out ../qcrit_drawn_without_mim \
	  > ../qcrit_drawn_without_mim.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/qcrit_drawn_without_mim/commit
	$(PYTHON) scripts/plot_datasheet.py --check qcrit_drawn_without_mim

qcrit-with-mim: layout
	mkdir -p $(DATASHEET)
	$(SWEEP) qcrit --corner $(DATASHEET_CORNERS) --out $(DATASHEET)/qcrit_with_mim \
	  > $(DATASHEET)/qcrit_with_mim.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/qcrit_with_mim/commit
	$(PYTHON) scripts/plot_datasheet.py --check qcrit_with_mim

# read is a whole-macro transient of a few core-minutes at each supply. At ss and 0.55 V, below
# the specification's rail, reads fail and signoff voids the run, which leaves a sweep's whole row
# without values, so that point runs alone and its log is printed.
datasheet-runs: qcrit-with-mim qcrit-without-mim qcrit-drawn-without-mim
	$(SWEEP) qcrit --corner tt --at tau=250e-12,500e-12,750e-12 --out $(DATASHEET)/qcrit_tau \
	  > $(DATASHEET)/qcrit_tau.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/qcrit_tau/commit
	$(SWEEP) qcrit --corner tt --at vdd=0.5,0.55,0.6,0.65,0.7,0.75 --out $(DATASHEET)/qcrit_supply \
	  > $(DATASHEET)/qcrit_supply.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/qcrit_supply/commit
	$(SWEEP) read --corner ss --at vdd=0.6,0.65,0.7,0.75 --out $(DATASHEET)/read_supply \
	  > $(DATASHEET)/read_supply.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/read_supply/commit
	$(SWEEP) read --corner ss --at vdd=0.55 --out $(DATASHEET)/read_supply_low \
	  > $(DATASHEET)/read_supply_low.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/read_supply_low/commit
	grep -h '^t_access_ns\|^bit_errors\|^least_cell_split_v' $(DATASHEET)/read_supply_low/spec/read/*/run.log
	$(SWEEP) standby --corner ff --at temp=0,25,50,70 --out $(DATASHEET)/standby_temperature \
	  > $(DATASHEET)/standby_temperature.log 2>&1 || true
	echo $(COMMIT) > $(DATASHEET)/standby_temperature/commit
	$(PYTHON) scripts/plot_datasheet.py --check qcrit_tau qcrit_supply read_supply standby_temperature

# matplotlib is needed here alone, not in CI
plots:
	$(PYTHON) scripts/plot_datasheet.py --out doc

clean:
	rm -rf build spec
