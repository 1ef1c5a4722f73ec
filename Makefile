PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all netlists check-netlists test unit-test startup-test signoff ramp python-packages clean

all: netlists encoder servo-cosim servo-cosim-ripple servo-cosim-agree

include rtl/Makefile.inc
include servo/Makefile.inc
include benches/Makefile.inc
include layout/Makefile.inc

netlists:
	$(PYTHON) scripts/netlists.py

check-netlists:
	$(PYTHON) scripts/netlists.py --check

unit-test: check-netlists encoder-test servo-test measure-test startup-test

# python packages that the benches, scripts and tests import
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

servo-test measure-test layout-test startup-test signoff: python-packages

# compares the deck's tail-line load with build/reduced/core.spice, which make all writes
startup-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_startup.py

# the project's test command, as CI runs it
test: python-packages all unit-test signoff

# the configurations run at once, each into a log of its own, which is printed when both have ended
signoff: all
	@status=0; mkdir -p build/runs; rm -f build/runs/*.status build/runs/*.log; \
	for config in $(SIGNOFF_RUNS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status; } & \
	done; \
	wait; \
	for config in $(SIGNOFF_RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/runs/$$name.log; \
	  test "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "CPU time of each bench, from its logs:"; \
	$(PYTHON) scripts/cpu_report.py $(patsubst signoff/%.toml,build/signoff/%,$(SIGNOFF_RUNS)) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# main job: the converter's 128-conversion ramp at the typical corner
ramp: python-packages all
	signoff sim signoff/agamo.toml ramp --corner tt

clean:
	rm -rf build
