LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture layout-test

all: layout
unit-test: layout-test

# magic exits 0 after a script error, so the log is searched and the GDS must be new
layout:
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/core.gds
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "Error" $(LAYOUT_BUILD)/magic.log || ! test -s $(LAYOUT_BUILD)/core.gds; then \
	  grep -B2 -A2 "Error" $(LAYOUT_BUILD)/magic.log; echo "layout: magic failed, see $(LAYOUT_BUILD)/magic.log"; exit 1; fi
	@grep "^core:" $(LAYOUT_BUILD)/magic.log

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/core.gds doc/core_layout.png doc/core_layout_end.png

layout-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_staircase.py
