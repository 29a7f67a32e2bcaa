MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = ../build/layout
PYTHON_EXE ?= python3
CELLS = $(basename $(wildcard *.tcl))

.PHONY: all png

all: $(CELLS:%=$(BUILD)/%.gds)

# magic exits 0 after a script error, so a missing gds is the failure
$(BUILD)/%.gds: %.tcl
	mkdir -p $(BUILD)
	rm -f $@
	cd $(BUILD) && $(MAGIC) < $(CURDIR)/$< > $*.log 2>&1
	test -s $@

png: $(CELLS:%=../doc/%.png)

../doc/%.png: $(BUILD)/%.gds plot.py
	$(PYTHON_EXE) plot.py $< $@
