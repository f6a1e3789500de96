CONFIG := signoff/beryl_tap.toml
PYTHON ?= python3
CORNER ?= tt
SIZING_EVALS ?= 480
SIZING_SEED ?= 1
SIZING_WORKERS ?= 2

.PHONY: all top netlists layout rules test signoff check sizing review crossings clean

all: check

# the whole path at typical, printing each channel's error
top: netlists layout
	signoff sim $(CONFIG) top --corner $(CORNER)

netlists:
	$(PYTHON) cells/gen_div.py
	$(PYTHON) benches/gen_ramps.py

# the drawn core: build/gds/beryl_ota.gds and build/gds/beryl_bias.gds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/beryl_core.py

# own measure of the kit's LU.b and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/beryl_ota.gds build/gds/beryl_bias.gds

test: netlists
	$(PYTHON) -m pytest -q tests

# prints the list of what is not met or not built yet, then runs the sign-off of the drawn
# core and of the whole macro
signoff: netlists layout
	@echo "signoff/pending: not met or not built yet"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/beryl_core.toml
	signoff run $(CONFIG)

check: test rules signoff

sizing:
	$(PYTHON) sizing/size_ota.py build/sizing --evaluations $(SIZING_EVALS) \
		--seed $(SIZING_SEED) --workers $(SIZING_WORKERS)

# runs kept outside CI: 200 offset samples and the pair-only and mirror-only split (DR2)
review: layout
	signoff sim $(CONFIG) offset --corner tt --samples 200 --out build/review/offset
	$(PYTHON) sizing/offset_split.py build/offset_split --group pair --samples 200 --workers 2
	$(PYTHON) sizing/offset_split.py build/offset_split --group mirror --samples 200 --workers 2

# each block's shortest bench at the crossing corners (review/crossings.toml), outside CI;
# writes doc/crossings.md from what signoff printed
crossings: netlists layout
	$(PYTHON) review/crossings.py build/crossings --doc doc/crossings.md

clean:
	rm -rf build
