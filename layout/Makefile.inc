LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout reduced layout-picture layout-test

all: layout reduced
unit-test: layout-test

# magic exits 0 after a script error, so the log is searched and the GDS must be new
layout:
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/core.gds
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "Error" $(LAYOUT_BUILD)/magic.log || ! test -s $(LAYOUT_BUILD)/core.gds; then \
	  grep -B2 -A2 "Error" $(LAYOUT_BUILD)/magic.log; echo "layout: magic failed, see $(LAYOUT_BUILD)/magic.log"; exit 1; fi
	@grep "^core:" $(LAYOUT_BUILD)/magic.log

# the converter benches simulate the extracted core with its shorted dummies dropped and its parallel
# fingers merged (m and mult), every capacitor and net kept: about a third fewer devices for ngspice
reduced: layout
	signoff extract signoff/core.toml core -D extracted_core= --out build/signoff/core.extract --to build/extracted
	mkdir -p build/reduced
	$(PYTHON) scripts/reduce_core.py build/extracted/core.spice build/reduced/core.spice

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/core.gds doc/core_layout.png doc/core_layout_end.png

layout-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_staircase.py tests/test_reduce.py
