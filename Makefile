CONFIG := signoff/beryl_tap.toml
PYTHON ?= python3
CORNER ?= tt
SIZING_EVALS ?= 480
SIZING_SEED ?= 1
SIZING_WORKERS ?= 2

.PHONY: all top netlists test signoff check sizing review clean

all: check

# the whole path at typical, printing each channel's error
top: netlists
	signoff sim $(CONFIG) top --corner $(CORNER)

netlists:
	$(PYTHON) cells/gen_div.py
	$(PYTHON) benches/gen_ramps.py

test: netlists
	$(PYTHON) -m pytest -q tests

# prints the list of what is not met or not built yet, then runs the sign-off
signoff: netlists
	@echo "signoff/pending: not met or not built yet"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

check: test signoff

sizing:
	$(PYTHON) sizing/size_ota.py build/sizing --evaluations $(SIZING_EVALS) \
		--seed $(SIZING_SEED) --workers $(SIZING_WORKERS)

# runs kept outside CI: 200 offset samples and the pair-only and mirror-only split (DR2)
review:
	signoff sim $(CONFIG) offset --corner tt --samples 200 --out build/review/offset
	$(PYTHON) sizing/offset_split.py build/offset_split --group pair --samples 200 --workers 2
	$(PYTHON) sizing/offset_split.py build/offset_split --group mirror --samples 200 --workers 2

clean:
	rm -rf build
