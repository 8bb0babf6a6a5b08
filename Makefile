# Python 3.12 as this kind of machine ships it; uv is told never to fetch one.
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
TOOLS := .tools
UV := $(TOOLS)/bin/uv
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := bislice_cmlbuf_1 bislice_bias

export UV_PYTHON_DOWNLOADS := never
export UV_CACHE_DIR ?= $(CURDIR)/.cache/uv
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup cells views extract test unit signoff clean

all: cells views

setup: $(VENV)/.installed

$(UV):
	@test -n "$(PYTHON312)" || { echo "no Python 3.12 found; set PYTHON312"; exit 1; }
	$(PYTHON312) -m venv $(TOOLS)
	$(TOOLS)/bin/pip install --quiet --disable-pip-version-check uv==0.13.8

$(VENV)/.installed: requirements.txt | $(UV)
	$(UV) venv --quiet --python $(PYTHON312) $(VENV)
	$(UV) pip install --quiet --python $(PYTHON) -r requirements.txt
	$(UV) pip install --quiet --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

# The cells are built again only when a source of theirs is newer than the stamp.
BUILT := build/.cells
SOURCES := $(wildcard bislice/*.py bislice/cells/*.py) template/sg13g2.toml Makefile

cells: $(BUILT)

$(BUILT): $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m bislice.build --out build $(CELLS)
	touch $@

# Committed views are copied from build/ here and nowhere else, so the
# rebuilt check in signoff compares what was committed with what was built.
views: cells
	@for cell in $(CELLS); do \
	  mkdir -p cells/$$cell; \
	  cp build/cdl/$$cell.cdl build/lef/$$cell.lef cells/$$cell/; \
	done

# The hand calculations of the bias slice read the netlist that signoff extracts.
extract: cells
	signoff extract signoff/bislice.toml $(CELLS)

unit: extract
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/bislice.toml

test: unit signoff

clean:
	rm -rf build
