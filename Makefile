# Python 3.12 as this kind of machine ships it; uv is told never to fetch one.
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
TOOLS := .tools
UV := $(TOOLS)/bin/uv
VENV := .venv
PYTHON := $(VENV)/bin/python
# The clock buffer, latch and divide-by-2
CLOCK_CELLS := bislice_cmlclk_1 bislice_cmllatch_1 bislice_cmldiv2_1
CELLS := bislice_cmlbuf_1 bislice_bias bislice_cmos2cml_1 bislice_cml2cmos_1 bislice_tap bislice_fill bislice_lane3 $(CLOCK_CELLS)
# Cells with logic, which the characteriser times and the model generator covers
TIMED := bislice_cmlbuf_1 bislice_cmos2cml_1 bislice_cml2cmos_1 bislice_lane3 $(CLOCK_CELLS)
# Cells without signal pins, whose Liberty and models hold the area and supplies alone
PHYSICAL := bislice_tap bislice_fill
CONVERTERS := bislice_cmos2cml_1 bislice_cml2cmos_1
# Cells that klayout-pex extracts a second time
SECOND := bislice_cmlbuf_1 $(CONVERTERS) bislice_cmllatch_1
DATASHEETS := bislice_cmlbuf_1 bislice_bias $(CONVERTERS) $(PHYSICAL) bislice_lane3
# The kit cell that the converters' delays are set beside
KIT_BUFFER := sg13g2_buf_1
LIBS := build/lib/bislice_tt_1p20V_25C.lib build/lib/bislice_ss_1p08V_125C.lib

# Each step prints its wall and CPU time for the CI budget (doc/ci_budget.rst).
SHELL := /bin/bash
timed = TIMEFORMAT='step $(1): %R s wall, %U s user, %S s system'; time

# pytest runs a worker on every core that the run may use; nproc heeds taskset.
JOBS ?= $(shell nproc)

# Python writes the bytecode of what it imports into the venv, so that only
# the first process pays for compiling gdsfactory, sax and the kit's package
# (10 s of CPU in each process that draws a cell).
unexport PYTHONDONTWRITEBYTECODE

export UV_PYTHON_DOWNLOADS := never
export UV_CACHE_DIR ?= $(CURDIR)/.cache/uv
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup cells views layout-views model-views extract kpex crosscheck lib verilog splice datasheets div2-rate test unit signoff block block-flow block-floorplan block-checks block-signoff clean

all: cells layout-views

setup: $(VENV)/.installed

$(UV):
	@test -n "$(PYTHON312)" || { echo "no Python 3.12 found; set PYTHON312"; exit 1; }
	$(PYTHON312) -m venv $(TOOLS)
	$(TOOLS)/bin/pip install --quiet --disable-pip-version-check uv==0.13.8

$(VENV)/.installed: requirements.txt | $(UV)
	$(UV) venv --quiet --allow-existing --python $(PYTHON312) $(VENV)
	$(UV) pip install --quiet --python $(PYTHON) -r requirements.txt
	$(UV) pip install --quiet --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

# The cells are built again only when a source of theirs is newer than the stamp.
BUILT := build/.cells
SOURCES := $(wildcard bislice/*.py bislice/cells/*.py) template/sg13g2.toml Makefile

cells: $(BUILT)

$(BUILT): $(SOURCES) $(VENV)/.installed
	$(call timed,cells) $(PYTHON) -m bislice.build --out build $(CELLS)
	touch $@

# Committed views are copied from build/ here and nowhere else, so the
# rebuilt check in signoff compares what was committed with what was built.
views: layout-views model-views

layout-views: cells
	@for cell in $(CELLS); do \
	  mkdir -p cells/$$cell; \
	  cp build/cdl/$$cell.cdl build/lef/$$cell.lef cells/$$cell/; \
	done

model-views: verilog datasheets
	@mkdir -p lib doc/datasheet
	cp $(LIBS) lib/
	@for cell in $(TIMED) $(PHYSICAL); do cp build/verilog/$$cell.v cells/$$cell/; done
	cp build/datasheet/*.rst build/datasheet/*.png doc/datasheet/

# The characterisation, the hand calculations and the sign-off all simulate
# the netlists that signoff extract writes, the kit buffer's included.
extract: cells
	$(call timed,extract) signoff extract signoff/bislice.toml $(CELLS) $(KIT_BUFFER)

# Liberty at tt and ss from our own ngspice runs on the extracted netlists.
# Everything is written or nothing: a failed point leaves the old files.
lib: extract
	$(call timed,lib) $(PYTHON) -m bislice.library $(TIMED) --physical $(PHYSICAL)

MODELS = $(PYTHON) -m bislice.verilog --lib $(word 1,$(LIBS)) --other-corner $(word 2,$(LIBS)) --out build/verilog $(TIMED) $(PHYSICAL)

verilog: lib
	$(call timed,verilog) $(MODELS)

# A planted characteriser bug is judged on one cell. The build characterises
# that cell alone, splices it into the clean Liberty that the sign-off run's
# copy holds, and writes the models again, so the library keeps every cell.
# It names no prerequisite, since the patched characteriser would otherwise
# rebuild and extract every cell.
# A fault whose failing item lies at one corner characterises that corner alone.
SPLICED ?= bislice_cmlbuf_1
SPLICE_CORNERS ?= tt ss

splice:
	rm -rf build/splice
	$(PYTHON) -m bislice.library $(SPLICED) --corners $(SPLICE_CORNERS) --lib-out build/splice/lib --runs build/splice/runs
	$(PYTHON) -m bislice.splice $(SPLICED) --corners $(SPLICE_CORNERS) --new build/splice/lib --clean build/lib
	$(MODELS)

# The datasheets take the specification's figures from the last whole
# sign-off run, so make signoff comes first.
datasheets: lib crosscheck div2-rate
	$(call timed,datasheets) $(PYTHON) -m bislice.datasheet --out build/datasheet $(DATASHEETS)
	$(call timed,clock-sheets) $(PYTHON) -m bislice.clock_sheets --out build/datasheet $(CLOCK_CELLS)

# The divider's highest toggle rate at each corner, for its datasheet
div2-rate: extract
	$(call timed,div2-rate) $(PYTHON) -m bislice.div2_rate

# A second extraction, by klayout-pex's 2.5D engine, for the cross-check of the characterisation
kpex: cells
	$(call timed,kpex) $(PYTHON) -m bislice.kpex $(SECOND)

# The converters' benches on both extractions, and the kit buffer on the same loads
crosscheck: extract kpex
	$(call timed,crosscheck) $(PYTHON) -m bislice.crosscheck $(CONVERTERS) $(KIT_BUFFER)

unit: extract kpex verilog crosscheck div2-rate block
	$(call timed,unit) $(PYTHON) -m pytest -q -n $(JOBS) tests

signoff: cells verilog
	$(call timed,signoff) signoff run signoff/bislice.toml

# The block flow: OpenROAD places and routes the lane as a hard macro
# between two register stages of kit flip-flops (doc/block.rst). The flow
# gets a make of its own, without this one's flags, since its synthesis
# fails with two jobs (design review, finding K5).
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/bislice_block/base
BLOCK_LOGS := $(BLOCK)/logs/ihp-sg13g2/bislice_block/base
BLOCK_SOURCES := $(wildcard flow/block/*) cells/bislice_lane3/bislice_lane3.lef $(LIBS:build/%=%)
ORFS = env -u MAKEFLAGS -u MFLAGS make -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS)

block: $(BLOCK_RESULTS)/6_final.odb

$(BLOCK_RESULTS)/6_final.odb: $(BLOCK_SOURCES) $(BUILT)
	$(MAKE) block-flow

# These two name no prerequisite, so that a fault's build in signoff's copy
# of the project remakes the block alone.
block-flow:
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(call timed,block) $(ORFS) > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }

# Synthesis is read into a new database too, since that is where the
# macro's LEF is loaded.
block-floorplan:
	mkdir -p $(BLOCK)
	$(ORFS) do-1_synth do-floorplan > $(BLOCK)/floorplan.log 2>&1 || { tail -40 $(BLOCK)/floorplan.log; exit 1; }

# Our own checks of the routed block, of what signoff does not judge
block-checks: block setup
	$(call timed,block-checks) $(PYTHON) -m bislice.block_checks --results $(BLOCK_RESULTS) \
	  --logs $(BLOCK_LOGS) --lef cells/bislice_lane3/bislice_lane3.lef --report $(BLOCK)/checks.txt

# After the library's run, whose report the block's LVS takes the lane from
block-signoff: block
	$(call timed,block-signoff) signoff run signoff/bislice_block.toml

test: unit signoff block-checks block-signoff datasheets

clean:
	rm -rf build
