# ikamix: the two commands of a fresh machine are `make signoff` (the main job) and `make test`.
PYTHON ?= python3
CONFIG := signoff/ikamix.toml

.PHONY: deps signoff test pytest results clean crossed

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

# The crossed corners (supply and temperature ends crossed with fast, slow and split process),
# outside CI and `make test`: each bench once a case, one line a case (crossed/run.sh; about 15 min).
crossed:
	sh crossed/run.sh $(BENCHES)

clean:
	rm -rf build
