# ikamix: the two commands of a fresh machine are `make signoff` (the main job) and `make test`.
PYTHON ?= python3
CONFIG := signoff/ikamix.toml

.PHONY: deps signoff test pytest flow results clean layout layout-png

# Python packages the project imports (numpy, scipy, scikit-rf, pytest, matplotlib)
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# The main job: the receiver's sign-off at every corner and sample, then its results table
# (docs/results.md, generated from build/signoff/ikamix/report.json).
signoff: deps
	signoff run $(CONFIG)
	$(PYTHON) tools/results.py build/signoff/ikamix

# The tests: pytest of the flow, then the whole sign-off (which also plants the faults)
test: deps pytest
	@start=$$(date +%s); signoff run $(CONFIG); rc=$$?; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s (review R10: at most 1200 s on 8 cores)"; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

# The LNA core's layout from the kit's device cells (build/gds/lna_core.gds, never committed)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout:
	klayout -zz -r layout/lna_core.py

# The composite-device flow at tt: fT, the composite models from the decks of flow/flow.toml
# (signoff sim, on the schematic and on the extracted core), the tuned loads and the cascade
# budget, each beside the netlist value it sets (cdflow/flow.py)
flow: deps layout
	$(PYTHON) -m cdflow.flow

clean:
	rm -rf build
