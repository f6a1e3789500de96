CONFIG := signoff/beryl_tap.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
SIZING_EVALS ?= 480
SIZING_SEED ?= 1
SIZING_WORKERS ?= 2

# the benches' post scripts and command benches call python3: the venv's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv top netlists layout rules test signoff check sizing review crossings ctrl ctrl_flow \
	records plots characterise clean

all: check

# pinned python packages (requirements.txt) in build/venv
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the whole path at one corner, then each channel's error as a table
top: venv netlists layout
	rm -rf build/top
	signoff sim $(CONFIG) top --corner $(CORNER) --out build/top
	$(PYTHON) benches/top_table.py build/top

netlists: venv
	$(PYTHON) cells/gen_div.py
	$(PYTHON) benches/gen_ramps.py

# one layout script in KLayout with the kit's technology. The kit's PCell library writes
# <module>_pre.py into the temp folder as it loads and deletes it after, so two KLayouts that
# start together (two faults that rebuild the layout) race on one file: each run gets a temp
# folder of its own.
KLAYOUT_RUN = d=$$(mktemp -d) && TMPDIR=$$d KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	klayout -zz -r $(1); s=$$?; rm -rf "$$d"; exit $$s

# the drawn core: build/gds/beryl_ota.gds and build/gds/beryl_bias.gds; the switch:
# build/gds/beryl_sw.gds; the mux, which places the switch's GDS, after it:
# build/gds/beryl_mux.gds; the divider: build/gds/beryl_div.gds
layout:
	$(call KLAYOUT_RUN,layout/beryl_core.py)
	$(call KLAYOUT_RUN,layout/beryl_sw.py)
	$(call KLAYOUT_RUN,layout/beryl_mux.py)
	$(call KLAYOUT_RUN,layout/beryl_div.py)

# own measure of the kit's LU.b and wide-metal spacing on the drawn cells
rules: venv layout
	$(PYTHON) layout/rules.py build/gds/beryl_ota.gds build/gds/beryl_bias.gds build/gds/beryl_sw.gds \
		build/gds/beryl_mux.gds build/gds/beryl_div.gds

test: venv netlists
	$(PYTHON) -m pytest -q tests

# prints the list of what is not met or not built yet, then runs the sign-off of the drawn
# core, of the drawn analog path and of the whole macro
signoff: netlists layout
	@echo "signoff/pending: not met or not built yet"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/beryl_core.toml
	signoff run signoff/beryl_path.toml
	signoff run $(CONFIG)

check: test rules signoff

# the controller's self-checking bench and reset test in Icarus: the bench ctrl_sim of the
# sign-off, alone (make check runs it inside signoff run)
ctrl: netlists
	rm -rf build/ctrl
	signoff sim $(CONFIG) ctrl_sim --out build/ctrl

# the controller through the stock ORFS flow, slow and fast corners (about 1 min, one thread)
ctrl_flow: netlists layout
	rm -rf build/ctrl_flow
	signoff sim $(CONFIG) ctrl_flow --corner tt --out build/ctrl_flow

# long ramp records of every channel from the model at three corners, outside CI;
# writes doc/records.md
records: venv netlists layout
	$(PYTHON) model/records.py build/records --doc doc/records.md

# the datasheet's curves from model, settle and loop runs, outside CI (the layout PNGs are
# layout/plot_core.py's, plot_sw.py's, plot_mux.py's and plot_div.py's)
plots: venv netlists layout
	$(PYTHON) doc/plots.py build/plots

# the datasheet's figures that no row holds, three corners, outside CI; writes
# doc/characterisation.md
characterise: venv netlists layout
	$(PYTHON) review/characterise.py build/characterise --doc doc/characterisation.md

sizing: venv
	$(PYTHON) sizing/size_ota.py build/sizing --evaluations $(SIZING_EVALS) \
		--seed $(SIZING_SEED) --workers $(SIZING_WORKERS)

# runs kept outside CI: 200 offset samples and the pair-only and mirror-only split (DR2)
review: venv layout
	signoff sim $(CONFIG) offset --corner tt --samples 200 --out build/review/offset
	$(PYTHON) sizing/offset_split.py build/offset_split --group pair --samples 200 --workers 2
	$(PYTHON) sizing/offset_split.py build/offset_split --group mirror --samples 200 --workers 2

# each block's shortest bench at the crossing corners (review/crossings.toml), outside CI;
# writes doc/crossings.md from what signoff printed
crossings: venv netlists layout
	$(PYTHON) review/crossings.py build/crossings --doc doc/crossings.md

clean:
	rm -rf build
