PYENV_ROOT ?= $(abspath $(dir $(shell command -v pyenv))/..)
PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
CELLS := aoi21_x1 oai21_x1 carry_direct_x1 fa_slice
# bit pitches other than the template's at which fa_slice must also pass DRC and LVS
PITCHES := 4.80
CONFIG := signoff/fastcarry.toml
WORKERS ?= $(shell nproc)

export PDK := ihp-sg13g2

.PHONY: all venv cells views liberty lib block pitches signoff test pytest pending clean

all: signoff

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet uv
	$(VENV)/bin/uv pip install --python $(PY) --quiet 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' \
		pdk-schema scikit-rf scipy numpy pytest
	$(VENV)/bin/uv pip install --python $(PY) --quiet --no-deps ihp-gdsfactory==2.0.1
	$(VENV)/bin/uv pip install --python $(PY) --quiet --no-deps -e .
	touch $@

cells: venv
	$(MAKE) -j $(WORKERS) $(addprefix cell-,$(CELLS))

cell-%: venv
	$(PY) -m fastcarrysizer.build $*

# fa_slice drawn at each other pitch, beside the row cells, and checked by DRC and LVS alone
pitches: cells
	for pitch in $(PITCHES); do \
		folder=build/pitch_$$pitch; rm -rf $$folder; mkdir -p $$folder/gds; \
		cp build/gds/*.gds $$folder/gds/; \
		$(PY) -m fastcarrysizer.build fa_slice --pitch $$pitch --output $$folder || exit 1; \
		signoff run $(CONFIG) --only drc,lvs -D gds=$$folder/gds || exit 1; \
	done

# copies the rebuilt views over the committed ones; signoff's rebuilt check compares the two.
# The Verilog takes its delays from the committed Liberty, so run it after lib.
views: cells
	for folder in cdl lef verilog; do cp build/views/$$folder/* $$folder/; done

# build/lib is characterised from the extracted netlists; lib copies it over the committed Liberty,
# and signoff's rebuilt check compares the two
liberty: cells
	signoff extract $(CONFIG) $(CELLS)
	$(PY) -m fastcarrysizer.characterise --workers $(WORKERS) $(CELLS)

lib: liberty
	cp build/lib/*.lib lib/

# the routed block; ORFS runs where it lies and writes only under build/block
ORFS_BLOCK := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(WORKERS)
LIBERTY := lib/fastcarry_tt_1p20V_25C.lib lib/fastcarry_ss_1p08V_125C.lib

block: cells $(LIBERTY)
	rm -rf build/block
	$(ORFS_BLOCK) finish
	$(ORFS_BLOCK) run RUN_SCRIPT=$(CURDIR)/block/slack.tcl RUN_LOG_NAME_STEM=slack

signoff: cells liberty block pitches
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

pytest: venv liberty
	$(PY) -m pytest -q tests

test: pytest signoff pending

clean:
	rm -rf build
