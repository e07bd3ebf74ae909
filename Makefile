# Ullvar: testbenches, tests and sign-off

CONFIG := signoff/ullvar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function read checkerboard checkerboard_noassist boost rsnm standby power write sense

.PHONY: all sim test generate check-generated pytest signoff $(BENCHES)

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

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: check-generated pytest signoff
