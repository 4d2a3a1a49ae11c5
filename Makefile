PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
# magic's rc file reads the kit's path from the environment
export PDK_ROOT

.PHONY: typ check deps test signoff pending mc core extracted crossed model datasheet clean

typ:
	signoff sim signoff/koumix.toml rx --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps extracted build/model/koumix.osdi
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

# a missed row still leaves its values, and the table records it
crossed: deps extracted
	-signoff run -j 2 crossed/koumix_crossed.toml
	$(PYTHON) -m koumix.tables crossed crossed/koumix_crossed.toml build/signoff/koumix_crossed/spec/values.csv doc/crossed_corners.rst

# a row that misses still leaves every sample's figures, and the table records them
mc: deps extracted
	mkdir -p build/signoff
	$(PYTHON) -c 'from koumix import tables; print(tables.commit())' > build/signoff/mc_$(CORNER).commit
	-signoff sim signoff/koumix.toml mc_ir mc_iip2 --corner $(CORNER) --samples 20 --out build/signoff/mc_$(CORNER)
	$(PYTHON) -m koumix.tables mc build/signoff/mc_$(CORNER) $(CORNER) doc/mc_$(CORNER).rst
	if [ "$(CORNER)" = tt ]; then $(PYTHON) bench/mc_ir_rx.py --seeds 1 2 3 --record doc/mc_ir_against_rx.txt; fi

# the baseband model, compiled from source; the model bench loads it
build/model/koumix.osdi: model/koumix.va
	mkdir -p build/model
	openvaf model/koumix.va -o $@

model: build/model/koumix.osdi
	@echo "make model: the blocker sweeps are not built yet; they stand in signoff/pending" >&2
	@exit 1

datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
