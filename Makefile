PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical check deps build layout signoff test sweeps plots clean

typical: deps
	signoff sim signoff/guitank.toml function --corner tt --at code=16

check: deps build layout test signoff

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build: build/model/guitank.osdi
	$(PYTHON) -m compileall -q guitank tb tests

build/model/guitank.osdi: model/guitank.va
	mkdir -p $(@D)
	openvaf $< -o $@

layout:
	$(MAKE) -C layout

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

sweeps: deps
	$(PYTHON) tb/sweeps.py

plots: deps layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
