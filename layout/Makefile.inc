LAYOUT_BUILD := build/layout
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout reduced layout-picture layout-test

all: layout reduced
unit-test: layout-test

# magic exits 0 after a script error, so each log is searched and each GDS must be new. every cell's
# script starts from no .mag views, because the kit's generators draw over a view that is left
LAYOUT_CELLS := core bias clkdrv

layout:
	mkdir -p $(LAYOUT_BUILD)
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/$$cell.gds; \
	  echo "magic ../../layout/$$cell.tcl"; \
	  (cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$$cell.tcl > $$cell.log 2>&1 < /dev/null); \
	  if grep -q "Error" $(LAYOUT_BUILD)/$$cell.log || ! test -s $(LAYOUT_BUILD)/$$cell.gds; then \
	    grep -B2 -A2 "Error" $(LAYOUT_BUILD)/$$cell.log; echo "layout: magic failed, see $(LAYOUT_BUILD)/$$cell.log"; exit 1; fi; \
	  grep "^$$cell:" $(LAYOUT_BUILD)/$$cell.log || { echo "layout: $$cell.tcl printed no size"; exit 1; }; \
	done

# the converter benches simulate each drawn cell's extraction with its shorted dummies dropped and its
# parallel fingers merged (m and mult), every capacitor and net kept: about a third fewer devices in the
# core, and 12 in place of 134 in the clock driver
reduced: layout
	mkdir -p build/reduced
	for cell in $(LAYOUT_CELLS); do \
	  signoff extract signoff/$$cell.toml $$cell $$(test $$cell = core && echo -D extracted_core=) \
	    --out build/signoff/$$cell.extract --to build/extracted || exit 1; \
	  $(PYTHON) scripts/reduce_extraction.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/core.gds doc/core_layout.png doc/core_layout_end.png
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/bias.gds doc/bias_layout.png
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/clkdrv.gds doc/clkdrv_layout.png

layout-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_staircase.py tests/test_reduce.py
