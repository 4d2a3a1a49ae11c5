PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
# magic's rc file reads the kit's path from the environment
export PDK_ROOT

.PHONY: typ check deps test signoff pending mc mc-ir100 twotone opamp1 record core extracted crossed model mechanisms datasheet clean

typ:
	signoff sim signoff/koumix.toml rx --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps extracted build/model/koumix.osdi
	mkdir -p build/signoff
	$(PYTHON) -c 'from koumix import tables; print(tables.commit())' > build/signoff/koumix.commit
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test extracted signoff pending

core:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/koumix_core.tcl </dev/null
	test -s build/core/koumix_core.gds

# the netlist that the receiver's benches simulate: the drawn core as Magic extracts it and signoff
# matches it to the schematic, with parallel fingers merged. A layout that doesn't match stops here,
# so the core's own configuration, which judges lvs, builds with make core alone
extracted: core
	signoff extract signoff/core.toml koumix_core
	$(PYTHON) -m koumix.reduce build/extracted/koumix_core.spice build/core/koumix_core.spice

# a missed row still leaves its values, and the table and record keep it
crossed: deps extracted
	mkdir -p build/signoff doc/records
	$(PYTHON) -c 'from koumix import tables; print(tables.commit())' > build/signoff/koumix_crossed.commit
	-signoff run -j 2 crossed/koumix_crossed.toml
	$(PYTHON) -m koumix.tables crossed crossed/koumix_crossed.toml build/signoff/koumix_crossed/spec/values.csv \
		build/signoff/koumix_crossed/report.json doc/crossed_corners.rst
	$(PYTHON) -m koumix.records build/signoff/koumix_crossed crossed/koumix_crossed.toml "make crossed" doc/records/crossed.json

# a row that misses still leaves every sample's figures, and the table and records keep them
mc: deps extracted build/model/koumix.osdi
	mkdir -p build/signoff doc/records
	$(PYTHON) -c 'from koumix import tables; print(tables.commit())' > build/signoff/mc_$(CORNER).commit
	-signoff sim -j $(JOBS) signoff/koumix.toml mc_ir mc_iip2 --corner $(CORNER) --samples 20 --out build/signoff/mc_$(CORNER)
	$(PYTHON) -m koumix.tables mc build/signoff/mc_$(CORNER) $(CORNER) doc/mc_$(CORNER).rst
	$(PYTHON) -m koumix.tables offsets build/signoff/mc_$(CORNER) $(CORNER) doc/mc_offsets_$(CORNER).rst
	$(PYTHON) -m koumix.records build/signoff/mc_$(CORNER) signoff/koumix.toml "make mc CORNER=$(CORNER)" doc/records/mc_$(CORNER).json
	$(MAKE) mc-ir100 CORNER=$(CORNER)
	if [ "$(CORNER)" = tt ]; then $(MAKE) twotone && $(PYTHON) bench/mc_ir_rx.py --seeds 1 2 3 --record doc/mc_ir_against_rx.txt; fi

# the two-tone check of the IIP2 bench on three samples of make mc's draws at tt
TWOTONE_SAMPLES = 1 4 19
TWOTONE_RUNS = build/signoff/mc_tt/spec/mc_iip2/tt_iip2_bar_dbm_35_iip2_stretch_dbm_45_vdd_1.4
twotone: deps
	$(PYTHON) bench/iip2_twotone.py $(foreach n,$(TWOTONE_SAMPLES),$(TWOTONE_RUNS)_sample_$(n)) \
		--out build/twotone_tt --jobs $(JOBS) --json doc/records/mc_twotone_tt.json
	$(PYTHON) -m koumix.tables twotone doc/records/mc_twotone_tt.json doc/mc_twotone_tt.rst

# op-amp 1's input offset over 80 mismatch draws and the virtual-ground impedance that it holds at
# the blocker offset, the two figures that the uncalibrated IIP2 goes with; about a CPU minute
opamp1: deps
	$(PYTHON) bench/opamp1.py --out build/opamp1

# image rejection is cheap, so it also runs with 100 samples, whose first 20 are the draws above
mc-ir100: deps extracted build/model/koumix.osdi
	mkdir -p build/signoff doc/records
	$(PYTHON) -c 'from koumix import tables; print(tables.commit())' > build/signoff/mc_ir100_$(CORNER).commit
	-signoff sim -j $(JOBS) signoff/koumix.toml mc_ir --corner $(CORNER) --samples 100 --out build/signoff/mc_ir100_$(CORNER)
	$(PYTHON) -m koumix.records build/signoff/mc_ir100_$(CORNER) signoff/koumix.toml "make mc-ir100 CORNER=$(CORNER)" doc/records/mc_ir100_$(CORNER).json

# the figures of the last make check, for the datasheet
record:
	$(PYTHON) -m koumix.records build/signoff/koumix signoff/koumix.toml "signoff run signoff/koumix.toml in make check" doc/records/signoff_koumix.json

# the baseband model, compiled from source; the model bench loads it
build/model/koumix.osdi: model/koumix.va
	mkdir -p build/model
	openvaf model/koumix.va -o $@

# the blocker sweeps take the median and the worst sample of the recorded mismatch run at tt, and
# record their failures too; a record that can't be read stops the run and writes nothing
model: deps build/model/koumix.osdi
	$(PYTHON) bench/model_sweeps.py --record doc/records/signoff_koumix.json --folder build/model/sweeps \
		--json doc/records/model_sweeps.json --rst doc/model_sweeps.rst

# single mismatches planted one at a time in the nominal receiver at tt and 1.4 V, for the IIP2
# budget by mechanism: ten blocker transients, about two and a quarter hours of CPU on two cores.
# A channel that is not odd in the step still leaves its figures in the record, under failures
mechanisms: deps extracted build/model/koumix.osdi
	mkdir -p build/signoff doc/records
	MECHANISMS_RECORD=$(CURDIR)/doc/records/iip2_mechanisms.json MECHANISMS_MADE_BY="make mechanisms" \
		signoff sim budget/koumix_budget.toml iip2_mechanisms --corner tt --out build/signoff/mechanisms

datasheet: deps
	$(PYTHON) -m koumix.datasheet doc/records doc

clean:
	rm -rf build
