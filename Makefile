PYTHON ?= python3
VENV := .venv
MC_WORKERS ?= 2
CROSSINGS_WORKERS ?= 2
CHARACTERISE_WORKERS ?= 2

.PHONY: views sweep-views check signoff test venv mc crossings characterise datasheet

views:
	rm -rf build/gds build/lef build/spice
	cargo run --release --locked --bin stitchcells -- build

# The sweep of primitives alone, without the block
sweep-views:
	rm -rf build/gds build/lef build/spice
	cargo run --release --locked --bin stitchcells -- build --cells sweep

# Guard rings and end dummies of every sweep cell and of the block, as built by views
check:
	cargo run --release --locked --bin stitchcells -- check --sweep build/gds
	cargo run --release --locked --bin stitchcells -- check build/gds/cccdta.gds

# Both configurations are judged even when the first one fails
signoff: views
	status=0; \
	signoff run signoff/prims.toml || status=1; \
	signoff run signoff/cccdta.toml || status=1; \
	exit $$status

test: views venv
	$(MAKE) check
	cargo test --release --locked
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider python/tests

# Outside CI, one ngspice run of ten copies per seed and one folder per worker
mc: venv
	$(VENV)/bin/python python/stitchcells_mc.py run --workers $(MC_WORKERS) --out build/mc --label "make mc MC_WORKERS=$(MC_WORKERS)"
	$(VENV)/bin/python python/stitchcells_mc.py report build/mc/samples.json --out doc/cccdta_mc.rst

# Outside CI, the benches on the extracted netlist at the crossings of process and temperature
crossings: views venv
	signoff extract signoff/cccdta.toml cccdta
	$(VENV)/bin/python study/crossings.py --netlist build/extracted/cccdta.spice --workers $(CROSSINGS_WORKERS) --out build/crossings --report doc/cccdta_crossings.rst --label "make crossings CROSSINGS_WORKERS=$(CROSSINGS_WORKERS)"

venv: $(VENV)/.installed

$(VENV)/.installed: python/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $@

# Outside CI, the datasheet's sweeps on the extracted netlist of the last signoff run of the block,
# which must be of this commit with no change to a tracked file
characterise: venv
	PYTHONPATH=python $(VENV)/bin/python -m characterise copy --from build/signoff/cccdta
	PYTHONPATH=python $(VENV)/bin/python -m characterise run --workers $(CHARACTERISE_WORKERS)

# The datasheet's tables and plots from the committed results, without simulating, and the layout picture
datasheet: views venv symbol-picture
	$(PYTHON_EXE) python/characterise/layout_picture.py
	PYTHONPATH=python $(VENV)/bin/python -m characterise datasheet

# The symbol's picture for the datasheet, drawn by xschem from the committed symbol
.PHONY: symbol-picture
symbol-picture: venv
	PYTHONPATH=python $(VENV)/bin/python python/cccdta_xschem.py picture --out doc/cccdta_plots/cccdta_symbol.svg

# Outside CI, the model's parameter file and its test's fixture from the committed characterisation, and the
# record of the model's check that the datasheet quotes
.PHONY: model
model: venv
	PYTHONPATH=python $(VENV)/bin/python python/cccdta_model.py write
	PYTHONPATH=python $(VENV)/bin/python python/cccdta_model.py check --record doc/cccdta_model_check.json
