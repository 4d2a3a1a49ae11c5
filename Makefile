PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: typ check deps test signoff pending mc core model datasheet clean

typ:
	signoff sim signoff/koumix.toml rx --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

mc core model datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
