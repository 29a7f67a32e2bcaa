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

# The configurations run one after another, each on half of the cores and at least two: on this machine
# each run took 1.4 to 2 times the CPU with every core busy, for about 1.4 times the throughput of half
# of them (doc/failures.rst, "CI over its CPU budget"), and CI's budget is counted in CPU.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); half=$$(( (cores + 1) / 2 )); echo $$(( half < 2 ? 2 : half )))

signoff: layout
	$(MAKE) -k --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run -j $(SIGNOFF_JOBS) signoff/$*.toml

test:
	$(PYTHON) -m pytest -q tests

# SWEEP names sections to run again, such as pushing_curve, and keeps the rest as recorded
sweeps: deps layout
	$(PYTHON) tb/sweeps.py $(SWEEP)

plots: deps layout
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
