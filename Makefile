PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all netlists check-netlists test unit-test signoff ramp clean

all: netlists encoder servo-cosim servo-cosim-ripple servo-cosim-agree

include rtl/Makefile.inc
include servo/Makefile.inc
include benches/Makefile.inc
include layout/Makefile.inc

netlists:
	$(PYTHON) scripts/netlists.py

check-netlists:
	$(PYTHON) scripts/netlists.py --check

unit-test: check-netlists encoder-test servo-test measure-test

# the project's test command, as CI runs it
test: all unit-test signoff

signoff: all
	@status=0; \
	for config in $(SIGNOFF_RUNS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "CPU time of each bench, from its logs:"; \
	$(PYTHON) scripts/cpu_report.py $(patsubst signoff/%.toml,build/signoff/%,$(SIGNOFF_RUNS)) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# main job: the converter's 128-conversion ramp at the typical corner
ramp: all
	signoff sim signoff/agamo.toml ramp --corner tt

clean:
	rm -rf build
