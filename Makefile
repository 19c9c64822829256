PYENV_ROOT ?= $(abspath $(dir $(shell command -v pyenv))/..)
PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := .venv
PY := $(VENV)/bin/python
CELLS := aoi21_x1 oai21_x1 carry_direct_x1
CONFIG := signoff/fastcarry.toml

export PDK := ihp-sg13g2

.PHONY: all venv cells views signoff test pytest pending clean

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
	$(PY) -m fastcarrysizer.build $(CELLS)

# copies the rebuilt views over the committed ones; signoff's rebuilt check compares the two
views: cells
	for folder in cdl lef verilog; do cp build/views/$$folder/* $$folder/; done

signoff: cells
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

pytest: venv
	$(PY) -m pytest -q tests

test: pytest signoff pending

clean:
	rm -rf build
