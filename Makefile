# Ullvar: testbenches, tests and sign-off

CONFIG := signoff/ullvar.toml
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function read checkerboard checkerboard_noassist boost rsnm standby power write sense write_margin sense_offset register_timing

# A macro run holds about 2.4 GB in ngspice, so parallel runs are limited by memory as well as cores.
JOBS := $(shell python3 -c "import os; mem = os.sysconf('SC_AVPHYS_PAGES') * os.sysconf('SC_PAGE_SIZE'); print(max(1, min(len(os.sched_getaffinity(0)), int(mem // 3e9))))")

.PHONY: all sim test generate check-generated pytest signoff gds layout-plot $(BENCHES)

all: test

# the main job: the function testbench at the typical corner
sim: function

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

generate:
	python3 spice/make_ullvar.py
	python3 spice/make_decoder.py
	python3 bench/make_benches.py

# generated netlists and decks must equal what their scripts write now
check-generated: generate
	git diff --exit-code -- spice/ullvar.spice spice/predecoder.spice spice/row_decoder.spice bench/*.sp bench/*.json

pytest:
	python3 -m pytest -q tests

# the drawn column slice; klayout.db comes with the Python that PYTHON_EXE names
gds:
	$(PYTHON_EXE) layout/column.py build/gds/column.gds

layout-plot: gds
	klayout -zz -r layout/plot.py

signoff: gds
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: check-generated pytest signoff
