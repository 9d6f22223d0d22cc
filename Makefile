CONFIG := signoff/classe_pa.toml
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := loop startup compare sample pick search
CROSSING_CORNERS := ss_cold_low,ff_hot_low,ff_passives_high,ss_passives_low
CROSSING_JOBS := 6
CROSSING_NEEDS := logic layout
CROSSING_OUT := build/crossings
CROSSING_DOC := doc/crossings.rst
PYTHON ?= python3

.PHONY: all logic layout flow model model-fit sim sweep tables test crossings calmap records clean

all: logic layout flow model

# LOGIC
logic: build/cal_fsm/cal_fsm_wrap.so

build/cal_fsm/cal_fsm_wrap.so: rtl/cal_fsm.sv rtl/cal_fsm_wrap.sv
	rm -rf build/cal_fsm
	mkdir -p build/cal_fsm
# vlnggen names its library after the first .v file it is given, so the wrapper gets a .v link.
	ln -s ../../rtl/cal_fsm_wrap.sv build/cal_fsm/cal_fsm_wrap.v
# Verilator sees no edge on a reset that is low from time zero; --x-initial-edge gives it one.
	cd build/cal_fsm && ngspice vlnggen -- --x-initial-edge cal_fsm_wrap.v ../../rtl/cal_fsm.sv
# vlnggen exits with status 0 when Verilator or the link fails.
	test -f $@

# FLOW
# The kit's OpenROAD flow on cal_fsm, into build/flow; about 1 CPU-minute on 2 cores.
flow: build/flow/results/sky130hd/cal_fsm/base/6_final.odb

build/flow/results/sky130hd/cal_fsm/base/6_final.odb: rtl/cal_fsm.sv flow/config.mk flow/cal_fsm.sdc flow/run.sh
	flow/run.sh

# MODEL
model: build/model/classe_pa.osdi

build/model/classe_pa.osdi: models/classe_pa.va
	mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
layout: build/layout/pa_core.gds build/merged/pa_core.spice

build/layout/pa_core.gds: layout/pa_core.py
	mkdir -p build/layout
	$(PYTHON) layout/pa_core.py $@

# ngspice runs the extraction's single-finger instances about 15 times slower than one instance a device.
build/merged/pa_core.spice: build/layout/pa_core.gds layout/merge_fingers.py
	signoff extract signoff/pa_core.toml pa_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_core.spice $@

# RUNS
sim: all
	@echo "make sim: the whole-circuit search at tt (supply ramp, reset, 15 codes, final window), about 4 CPU-minutes with the extracted core"
	signoff sim $(CONFIG) search --corner tt

sweep: layout
	@echo "make sweep: every code at tt, ss_hot and ff_cold with the extracted core through signoff sim, about 10 CPU-minutes on 3 workers"
	$(PYTHON) sizing/sweep.py

# The model's free constants, fitted across the block benches and forced-code runs of the power chain at
# tt, ss_hot and ff_cold through signoff sim; writes sizing/model_fit.json, about 3 CPU-minutes.
model-fit: layout model
	$(PYTHON) sizing/model_fit.py

tables:
	$(PYTHON) sizing/tables.py

crossings: $(CROSSING_NEEDS)
	@echo "make crossings: each block's shortest bench at four crossings of the ranges, about 25 CPU-minutes on 6 cores"
# A missed row is a result to record, so signoff sim's status 1 goes on to the table; the table fails
# on a row that a crashed or silent run left unmeasured, and any other status stops here.
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out $(CROSSING_OUT); \
	status=$$?; test $$status -le 1 || { echo "make crossings: signoff sim exited with status $$status" >&2; exit $$status; }
	$(PYTHON) sizing/crossings.py $(CROSSING_OUT)/spec $(CROSSING_CORNERS) "signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)" > $(CROSSING_OUT)/crossings.rst
	mv $(CROSSING_OUT)/crossings.rst $(CROSSING_DOC)

# The model's calibration over the supply and temperature grid at tt, one folder a point under
# build/calmap; about 10 CPU-minutes on 3 workers. The plots need matplotlib in PYTHON.
calmap: all
	$(PYTHON) sizing/calmap.py

# The supply modulation on the model and the drain and gate waveforms on transistors at tt; about
# 1 CPU-minute.
records: calmap
	$(PYTHON) sizing/records.py
	$(PYTHON) sizing/waveforms.py

test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

clean:
	rm -rf build
