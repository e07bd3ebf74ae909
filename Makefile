# Ullvar: testbenches, tests and sign-off

CONFIG := signoff/ullvar.toml
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICE_BENCHES := function function_repair read checkerboard checkerboard_noassist boost boost_spare rsnm standby power write sense model
LOGIC_BENCHES := march reset

# A macro run holds about 2.4 GB in ngspice, so parallel runs are limited by memory as well as cores.
JOBS := $(shell python3 -c "import os; mem = os.sysconf('SC_AVPHYS_PAGES') * os.sysconf('SC_PAGE_SIZE'); print(max(1, min(len(os.sched_getaffinity(0)), int(mem // 3e9))))")

.PHONY: all sim test generate check-generated pytest signoff gds layout-plot supply-sweep crossings model-sweep energy-detail repair-corners spare-boost write-margin register-timing sense-offset read-window $(SPICE_BENCHES) $(LOGIC_BENCHES)

all: test

# the main job: the function testbench at the typical corner
sim: function

# The macro benches simulate the drawn column's extraction, so they build the slice first.
$(SPICE_BENCHES): gds
	signoff sim $(CONFIG) $@ --corner tt

$(LOGIC_BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

# the sequencer's OpenROAD flow, which times its own corners
.PHONY: flow
flow:
	signoff sim $(CONFIG) flow

# Outside CI. The write testbench at fs, -40 C, down from 1.40 V with the assist on and off;
# prints the lowest supply at which the cell still takes the new value. Below the supply at which
# the periphery stops opening the word line the runs print nothing, and signoff says so, so its
# exit status is passed on only after the summary.
SWEEP_SUPPLIES := 1.4,1.35,1.3,1.25,1.2,1.15,1.1,1.05,1.0,0.95,0.9,0.85,0.8,0.75,0.7
supply-sweep: gds
	@status=0; signoff sim -j $(JOBS) $(CONFIG) write --corner fs_hot --samples 0 --at temp=-40 --at vdd=$(SWEEP_SUPPLIES) --at nbl=0,1 --out build/supply_sweep || status=$$?; \
	python3 bench/supply_sweep.py build/supply_sweep/spec/write && exit $$status

# Outside CI. Each block's shortest testbenches once at the crossings of bench/crossings.toml.
CROSSINGS := ss_cold_caphigh,ff_hot_caplow,ff_hot_low,fs_cold,sf_hot
crossings: gds
	signoff sim -j $(JOBS) bench/crossings.toml boost write sense --corner $(CROSSINGS) --samples 0 --out build/crossings

# Outside CI. The repaired accesses at both ends of the process and temperature range; CI runs
# them at typical, and the locked function row covers every corner with the repair off.
repair-corners: gds
	signoff sim -j $(JOBS) $(CONFIG) function_repair --corner ss_cold,ff_hot --out build/repair_corners

# Outside CI. The spare row's boost testbench at every corner and both supplies; CI runs it at
# ss_cold and ff_hot, 1.40 V.
spare-boost: gds
	signoff sim -j $(JOBS) $(CONFIG) boost_spare --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.4,1.98 --out build/spare_boost

# Outside CI. The bitcell's write margin under mismatch (bench/write_margin.toml).
write-margin: gds
	signoff sim -j $(JOBS) bench/write_margin.toml write_margin --out build/write_margin

# Outside CI. Setup and hold of the input registers at every corner (bench/register_timing.toml).
register-timing: gds
	signoff sim -j $(JOBS) bench/register_timing.toml register_timing --out build/register_timing

# Outside CI. The sense amplifier's offset under mismatch (bench/sense_offset.toml).
sense-offset: gds
	signoff sim -j $(JOBS) bench/sense_offset.toml sense_offset --out build/sense_offset

# Outside CI. The read window's criterion on another draw: the sense testbench at ff, 1.40 V,
# 125 C over 100 mismatch samples, split at SAE at the mean less three sigmas at least 150 mV.
read-window: gds
	signoff sim -j $(JOBS) $(CONFIG) sense --corner ff_hot --at vdd=1.4 --at temp=125 --samples 100 --seed 20261226 --out build/read_window

# Outside CI. The model alone at every corner from 1.30 to 1.98 V (no transistor read), and its
# tables of access and write time, margins in sigmas and the 256 cells' failure probability.
MODEL_SUPPLIES := 1.3,1.4,1.5,1.62,1.8,1.98
model-sweep: gds
	@status=0; signoff sim -j $(JOBS) model/sweep.toml model_sweep --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 --at vdd=$(MODEL_SUPPLIES) --out build/model_sweep || status=$$?; \
	python3 model/sweep_table.py build/model_sweep/spec/model_sweep && exit $$status

# Outside CI. The power testbench at tt, then the same deck with a supply for each sub-block
# (control drivers, delay stages and windows, parts of the column and of the sense amplifier).
# The power row is missed, so signoff's exit status is passed on only after the split.
energy-detail: gds
	@status=0; signoff sim $(CONFIG) power --corner tt --out build/energy_detail/signoff || status=$$?; \
	python3 bench/energy_detail.py build/energy_detail/signoff/spec/power/tt build/energy_detail/split && exit $$status

generate:
	python3 spice/make_ullvar.py
	python3 spice/make_decoder.py
	python3 bench/make_benches.py

# generated netlists and decks must equal what their scripts write now
check-generated: generate
	git diff --exit-code -- spice/ullvar.spice spice/predecoder.spice spice/row_decoder.spice spice/spare_row.spice bench/*.sp bench/*.json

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
