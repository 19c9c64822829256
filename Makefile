PYENV_ROOT ?= $(abspath $(dir $(shell command -v pyenv))/..)
PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
# cells with Liberty, and the columns built of them by abutment, which have none
CELLS := aoi21_x1 oai21_x1 carry_direct_x1 fa_slice fa_slice_m slice_end
COLUMNS := column8
# kit cells that the plain decks of the tests simulate beside ours
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21oi_1 sg13g2_nand2_1 \
	sg13g2_nor2_1 sg13g2_o21ai_1 sg13g2_xnor2_1
# bit pitches other than the template's at which the blocks must also pass DRC and LVS
PITCHES := 4.80
# sizings of fa_slice at the corners of the loop's earlier space, and the sizing whose routing once drew
# GatPoly under Gat.a, each routed afresh and checked by DRC and LVS alone
SIZING_FILES := $(wildcard tests/cases/sizings/*.json) tests/cases/gat_a/gat_a.json
SIZINGS := $(basename $(notdir $(SIZING_FILES)))
CONFIG := signoff/fastcarry.toml
WORKERS ?= $(shell nproc)

export PDK := ihp-sg13g2

.PHONY: all venv cells views liberty lib block pitches sizings reach fingers size signoff test pytest pending clean

all: signoff

venv: $(VENV)/.done

include setup/python.mk

$(VENV)/.done: pyproject.toml setup/python.mk
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet uv
	$(VENV)/bin/uv pip install --python $(PY) --quiet $(VENV_PACKAGES)
	$(VENV)/bin/uv pip install --python $(PY) --quiet --no-deps $(VENV_PACKAGES_NO_DEPS)
	$(VENV)/bin/uv pip install --python $(PY) --quiet --no-deps -e .
	touch $@

cells: venv
	$(MAKE) -j $(WORKERS) $(addprefix cell-,$(CELLS) $(COLUMNS))

cell-%: venv
	$(PY) -m fastcarrysizer.build $*

# fa_slice and fa_slice_m are stretched from one kept skeleton, which this process routes when none is kept
cell-fa_slice: venv
	$(PY) -m fastcarrysizer.build fa_slice fa_slice_m

cell-fa_slice_m: cell-fa_slice ;

cell-column8: cell-fa_slice cell-slice_end
	$(PY) -m fastcarrysizer.build column8

# the blocks drawn at each other pitch, beside the row cells, and checked by DRC and LVS alone
pitches: cells
	for pitch in $(PITCHES); do \
		folder=build/pitch_$$pitch; rm -rf $$folder; mkdir -p $$folder/gds; \
		cp build/gds/*.gds $$folder/gds/; \
		$(PY) -m fastcarrysizer.build fa_slice fa_slice_m slice_end $(COLUMNS) --pitch $$pitch --output $$folder || exit 1; \
		signoff run $(CONFIG) --only drc,lvs -D gds=$$folder/gds || exit 1; \
	done

# a sizing that cannot be drawn leaves no GDS, which signoff's drc and lvs then fail
sizings: venv
	$(MAKE) -j $(WORKERS) $(addprefix sizing-,$(SIZINGS))

sizing-%: venv
	rm -rf build/sizings/$*
	$(PY) -m fastcarrysizer.build fa_slice --no-verilog --sizing $(filter %/$*.json,$(SIZING_FILES)) --output build/sizings/$* \
		|| echo "fa_slice was not drawn from $(filter %/$*.json,$(SIZING_FILES))"
	signoff run signoff/sizing.toml --only drc,lvs -D sizing=$*

# the corners and the first four hypercube cases of tests/cases/reach, stretched from fa_slice's kept skeleton
# and checked by DRC and LVS alone; a case that cannot be drawn leaves no GDS, which signoff then fails
REACH := least widest least_widest widest_least lhs_01 lhs_02 lhs_03 lhs_04

# make cells keeps the skeleton that every case is stretched from
reach: cells
	$(MAKE) -j $(WORKERS) $(addprefix reach-,$(REACH))

reach-%: venv
	rm -rf build/reach/$*
	$(PY) -m fastcarrysizer.build fa_slice fa_slice_m --no-verilog --sizing tests/cases/reach/$*.json --output build/reach/$* \
		|| echo "fa_slice and fa_slice_m were not drawn from tests/cases/reach/$*.json"
	signoff run signoff/reach.toml --only drc,lvs -D case=$*

# the unequal-finger cases of tests/test_fingers.py, drawn and judged by signoff's DRC and LVS; not part of test
FINGERS := $(basename $(notdir $(wildcard tests/cases/fingers/sizings/*.json)))

fingers: venv
	for case in $(FINGERS); do \
		rm -rf build/fingers/$$case; \
		$(PY) -m fastcarrysizer.build fingers_nand2 fingers_nor2 --root tests/cases/fingers --no-verilog \
			--sizing tests/cases/fingers/sizings/$$case.json --output build/fingers/$$case || exit 1; \
		signoff run signoff/fingers.toml --only drc,lvs -D case=$$case || exit 1; \
	done

# the sizing loop: differential evolution over fa_slice's group widths with the template's counts, every
# candidate drawn, gated, extracted and benched in build/runs/$(RUN). It resumes from build/cache after a
# stop, writes the best sizing when its J beats the committed one's, and writes the run's report
RUN ?= size
size: venv
	$(PY) -m fastcarrysizer.optimise --run $(RUN) --workers $(WORKERS) --write --report doc/sizing.rst

# copies the rebuilt views over the committed ones; signoff's rebuilt check compares the two.
# The Verilog takes its delays from the committed Liberty, so run it after lib.
views: cells
	for folder in cdl lef verilog; do cp build/views/$$folder/* $$folder/; done

# build/lib is characterised from the extracted netlists; lib copies it over the committed Liberty,
# and signoff's rebuilt check compares the two
liberty: cells
	signoff extract $(CONFIG) $(CELLS) $(COLUMNS) $(KIT_CELLS)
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

signoff: cells liberty block pitches sizings reach
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# the tests that share a costly module fixture are kept on one worker by tests/conftest.py.
# pytest reads build/ as make signoff left it: a liberty prerequisite would draw and extract the cells
# again and leave the sign-off run's bench figures older than the netlists
pytest: venv
	$(PY) -m pytest -q -n $(WORKERS) --dist loadgroup tests

# the hand checks of the tests read the figures that signoff's benches printed, so signoff runs first
test:
	$(MAKE) signoff
	$(MAKE) pytest
	$(MAKE) pending

clean:
	rm -rf build
