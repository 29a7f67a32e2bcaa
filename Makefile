PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typical check deps build layout signoff test sweeps plots clean

typical: deps layout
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

# the configurations run side by side, because the small ones would otherwise wait for the whole circuit
signoff: layout
	$(MAKE) -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

test:
	$(PYTHON) -m pytest -q tests

# SWEEP names sections to run again, such as pushing_curve, and keeps the rest as recorded
sweeps: deps layout
	$(PYTHON) tb/sweeps.py $(SWEEP)

plots: deps layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
