# ikamix Makefile
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CONFIG := signoff/ikamix.toml
CORE := signoff/lna_core.toml
CROSSED := signoff/crossed.toml

.PHONY: deps signoff test pytest flow crossed compare results clean layout layout-png model records datasheet lo-range iip3-wide supply-check p1db ground ground-record

# Python packages the project imports (numpy, scipy, scikit-rf, pytest, matplotlib)
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# The main job: the receiver's sign-off at every corner and sample, on the drawn LNA core
# (built first: a fresh clone has no GDS), then its results table (doc/results.md, generated
# from build/signoff/ikamix/report.json).
signoff: deps layout model
	signoff run $(CONFIG)
	$(PYTHON) tools/results.py build/signoff/ikamix

# Tests: pytest, the drawn core, then the three sign-offs
# The first two sign-offs also plant the faults of tests/faults/.  Logs go to build/logs/, and the
# CPU seconds of each bench are summed from the run folders.
test: deps pytest layout model
	@mkdir -p build/logs; rc=0; start=$$(date +%s); \
	for c in $(CORE) $(CONFIG) $(CROSSED); do \
	  name=$$(basename $$c .toml); t0=$$(date +%s); \
	  signoff run $$c 2>&1 | tee build/logs/signoff-$$name.log; [ $${PIPESTATUS[0]} -eq 0 ] || rc=1; \
	  echo "$$name: sign-off wall time $$(( $$(date +%s) - t0 )) s" | tee -a build/logs/times.txt; \
	done; \
	echo "all sign-offs: wall time $$(( $$(date +%s) - start )) s (the aim is 30 min on 8 cores)" | tee -a build/logs/times.txt; \
	$(PYTHON) tools/bench_cpu.py build/signoff/lna_core build/signoff/ikamix build/signoff/crossed || rc=1; \
	exit $$rc

# The Verilog-A receiver model (model/*.va), compiled by OpenVAF into build/model/*.osdi (never
# committed); the model bench of signoff/ikamix.toml loads them (cdflow.model).
MODEL_VA := $(wildcard model/*.va)
model: $(MODEL_VA:model/%.va=build/model/%.osdi)
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Records on the model, outside CI (recorded in doc/design-notes.md, "Records outside CI"): the
# model bench at tt for its parameters, then on the model cascade the input-power sweep (conversion
# gain, P1dB, the two-tone lines) and the IIP3 at 26.0/27.0 GHz (cdflow.records, build/records/).
records: deps layout model
	@mkdir -p build/records
	signoff sim $(CONFIG) model --corner tt --samples 0 > build/records/model_tt.log 2>&1 || { tail -n 20 build/records/model_tt.log; exit 1; }
	$(PYTHON) -m cdflow.records build/signoff/ikamix.sim.model/spec/model/tt/params.json --commit $$(git rev-parse --short HEAD) --cards model/ikamix_tt.lib

pytest:
	$(PYTHON) -m pytest -q tests

# The LNA core's layout from the kit's device cells (build/gds/lna_core.gds, never committed)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/lna_core.py

# Its picture for the docs (doc/lna_core_layout.png, committed)
layout-png: layout
	klayout -zz -r layout/plot.py

# The composite-device flow at tt: fT, the composite models from the decks of flow/flow.toml
# (signoff sim, on the schematic and on the extracted core), the tuned loads and the cascade
# budget, each beside the netlist value it sets (cdflow/flow.py)
flow: deps layout
	$(PYTHON) -m cdflow.flow

# The crossed corners (supply and temperature ends crossed with fast, slow and split process),
# outside CI and `make test`: each bench once a case, one line a case (crossed/run.sh; about 15 min).
crossed: layout
	sh crossed/run.sh $(BENCHES)

# The locked rows' transistor benches at the four corners on the LNA core's schematic (no wire
# parasitics), for the schematic-against-extracted table of doc/results.md (tools/results.py
# reads build/compare/): `signoff sim --schematic`, no mismatch samples.  The schematic has no
# wiring and its tanks are tuned for the extracted nodes, so a row it misses is a figure of the
# table, not a failure (signoff sim exits 1); a run with an error or a figure missing fails.
COMPARE_BENCHES := lna rx dc startup
compare: deps layout
	@mkdir -p build/compare; git rev-parse --short HEAD > build/compare/commit; \
	for b in $(COMPARE_BENCHES); do \
	  log=build/compare/$$b.log; signoff sim $(CONFIG) $$b --schematic --samples 0 > $$log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ] && { [ $$rc -ne 1 ] || grep -qiE 'error|no value|not measured' $$log || ! grep -q '^row .*, missed' $$log; }; then \
	    tail -n 20 $$log; exit 1; fi; \
	  grep '^row .*, missed' $$log | sed "s/^/compare: $$b: /"; \
	  cp build/signoff/ikamix.sim.$$b/spec/values.csv build/compare/$$b.csv; echo "compare: $$b on the schematic, build/compare/$$b.csv"; \
	done

# The datasheet (doc/datasheet.md and its plots doc/datasheet_*.png, generated files) from a
# finished `signoff run signoff/ikamix.toml` (`make signoff`) and the model's records of `make
# records`; RUN_DIR names another run folder and COMMIT the commit it was made at, when HEAD has
# moved on since.  A missing file or figure fails.
RUN_DIR ?= build/signoff/ikamix
datasheet: deps
	$(PYTHON) tools/datasheet.py $(RUN_DIR) $(if $(COMMIT),--commit $(COMMIT))

# Records outside CI and `make test` (the design notes, "Records outside CI"); each writes its
# table to build/records/ and prints it.
# lo-range: the receiver benches that the LO bears on (rx, rxband, rx2t, dc) at LO levels of -6,
# -3, 0 and +3 dBm available in total, at tt and slow_hot, one `signoff sim --at lo_emf=V` a case,
# at most three at a time (tools/lo_range.py; 32 runs, about 45 min of wall time under load).
LO_LEVELS ?= -6,-3,0,3
LO_CORNERS ?= tt,slow_hot
lo-range: deps layout
	$(PYTHON) tools/lo_range.py --levels=$(LO_LEVELS) --corners $(LO_CORNERS) --jobs 3

# iip3-wide: the transistors' two-tone IIP3 at tt with tones 26.0 and 27.0 GHz (benches/rx2t_wide.sp,
# through records/records.toml; tools/iip3_wide.py; one run, about 7 min).
iip3-wide: deps layout
	$(PYTHON) tools/iip3_wide.py

# p1db: the rx bench at tt at RF levels of -45 to -12.5 dBm available (`signoff sim --at arf=V`,
# two runs at a time), against the model's curve of `make records` (build/records/model_pin.*,
# which must be there); writes build/records/p1db.csv (tools/p1db.py; 11 runs, about 8 min).  The
# bench's 1 ps step reads the transistors' compression too deep, so no figure of it is stated.
p1db: deps layout
	$(PYTHON) tools/p1db.py

# supply-check: conversion gain at 24, 26 and 28 GHz behind the bond wire of benches/supply.inc and
# on an ideal supply (--at lwire=0 --at rwire=1e-3), rx and rxband at tt; every difference must lie
# within 0.5 dB (tools/supply_check.py; four runs, two at a time, about 4 min).  SCHEMATIC=1 runs
# the LNA core's schematic.
supply-check: deps layout
	$(PYTHON) tools/supply_check.py $(if $(SCHEMATIC),--schematic)

# ground: the core's rc extraction (signoff extract) and its ground network solved, returns to the
# port and to each vss pin, the part common with CE1's return, pin to pin (cdflow/ground.py).  The
# pins come from build/gds/lna_core_ground.json, which the layout script writes.  It exits 1 when a
# bound is missed (0.1 ohm return to pin, 0.05 ohm common with CE1, 0.05 ohm pin to pin).
GROUND_PINS ?= build/gds/lna_core_ground.json
ground: deps layout
	signoff extract $(CORE) lna_core
	$(PYTHON) -m cdflow.ground build/extracted/lna_core.spice --magic build/signoff/lna_core.extract.lna_core/cells/lna_core/rc --pins $(GROUND_PINS)

# ground-record: the lna bench on the rc core at the four corners with 0, 5, 10, 20, 30 and 50 pH
# between the RF ports' reference and vss (`--at lgnd=Lp`, three runs at a time); writes
# doc/records/ground.csv with the largest inductance that keeps every run stable
# (tools/ground_record.py; 24 runs), then again with every vss pin grounded (doc/records/ground_every_pin.csv).
ground-record: deps layout
	$(PYTHON) tools/ground_record.py

clean:
	rm -rf build
