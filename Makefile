PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical check build signoff test sweeps clean

typical:
	signoff sim signoff/guitank.toml function --corner tt --at code=16

check: build test signoff

build:
	$(PYTHON) -m compileall -q guitank tb tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

sweeps:
	$(PYTHON) tb/sweeps.py

clean:
	rm -rf build
