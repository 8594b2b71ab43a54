#----------------------------------------------------------------------
# Makefile  majvtx build, benches and sign-off
#----------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/majvtx.toml
CORE   := signoff/core.toml
BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')
FIGURE_BENCHES := noise vddup supply vddphase
BLOCK_BENCHES := startup pm error sample monitor
CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs sf_hot_mixed
BLOCK_DECKS := ls sw vddok aok
SOURCES := cells benches layout measure rtl signoff tests
# Cores for signoff sim, all of them unless JOBS is given
JOBS ?=
JOBS_FLAG = $(if $(JOBS),-j $(JOBS))
comma := ,
space := $(empty) $(empty)

.PHONY: all deps rtl lint test unit seq-test flow linearity model-params blocks figures signoff sim results crossings plots pending layout clean

all: rtl

#------------------------------------------------------------------ tools
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

#------------------------------------------------------------------ sequencer
rtl: build/rtl/mvx_seq.vvp build/rtl/mvx_model.vvp

build/rtl/mvx_seq.vvp: rtl/mvx_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/mvx_seq.sv

build/rtl/mvx_model.vvp: model/mvx_model.sv rtl/mvx_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s mvx_model -o $@ model/mvx_model.sv rtl/mvx_seq.sv

build/rtl/tb_mvx_seq.vvp: rtl/mvx_seq.sv tests/rtl/tb_mvx_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_mvx_seq -o $@ rtl/mvx_seq.sv tests/rtl/tb_mvx_seq.sv

seq-test: build/rtl/tb_mvx_seq.vvp
	vvp -n build/rtl/tb_mvx_seq.vvp > build/rtl/tb_mvx_seq.log; status=$$?; \
	cat build/rtl/tb_mvx_seq.log; exit $$status

# The model and the sequencer as integrators lint them
lint:
	verilator --lint-only -Wall --timing model/mvx_model.sv rtl/mvx_seq.sv

# The kit's stock OpenROAD flow on the sequencer, as the sign-off runs it
flow:
	$(PYTHON) flow/run.py

#------------------------------------------------------------------ layout
# The kit's PCells need KLayout's Python module, which $PYTHON_EXE carries.
layout:
	$(or $(PYTHON_EXE),python3) layout/core.py

#------------------------------------------------------------------ tests
unit: deps lint seq-test
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Sign-off runs every bench at every corner, the mismatch run and the
# planted faults, first on the drawn core cells alone. Each verdict is
# the last line of its run.
signoff: rtl layout
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

#------------------------------------------------------------------ benches at typical
# Every bench of the configuration at tt, with no mismatch samples, in one
# signoff sim call on JOBS cores (all of them unless JOBS is given). It
# prints a line of figures as each bench ends, and its logs, decks,
# waveforms and figures land in build/signoff/majvtx.sim/spec/BENCH/tt
# (values.csv and table.md beside them). A bench that fails does not stop
# the others, and the target then fails.
sim: deps rtl layout
	$(SIGNOFF) sim $(JOBS_FLAG) $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/signoff/majvtx.sim

# The sign-off run and the crossings give the results tables. Not part of
# CI, which runs the same sign-off but cannot commit its figures.
results: deps rtl layout
	mkdir -p build
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- $(SOURCES); } \
	  > build/results.commit
	$(SIGNOFF) run $(CONFIG)
	$(PYTHON) doc/results.py build/signoff/majvtx build/crossings
	$(MAKE) linearity
	$(MAKE) model-params

# Full dose linearity on the model, with the parameters that bench model
# took at each corner in the last sign-off run
linearity:
	$(PYTHON) model/linearity.py build/signoff/majvtx/spec/model "$$(head -1 build/results.commit)" doc/linearity

# The model's parameter files in model/params, from the five corners of
# benches model and monitor in the last sign-off run
model-params:
	$(PYTHON) model/params.py "$$(head -1 build/results.commit)" build/signoff/majvtx/spec/monitor \
	  build/signoff/majvtx/spec/model

# Each block's shortest bench at the crossings of the specification's
# ranges, outside CI; the logs are the record for doc/results.md.
crossings: deps rtl layout
	mkdir -p build/crossings
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- $(SOURCES); } \
	  > build/crossings.commit
	for bench in $(BLOCK_BENCHES) vddloss; do \
	  $(SIGNOFF) sim $(JOBS_FLAG) benches/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --samples 0 --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; done

# Benches with no row, for the datasheet's noise, VDD-up, supply-step and
# VDD-loss figures, at every corner and outside CI
ALL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
figures: deps rtl layout
	mkdir -p build/figures
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- $(SOURCES); } \
	  > build/figures.commit
	$(SIGNOFF) sim $(JOBS_FLAG) $(CONFIG) $(FIGURE_BENCHES) --corner $(ALL_CORNERS) --samples 0 \
	  --out build/figures > build/figures.log 2>&1

# The plain decks of the level shifter, the sensor switches, the VDD
# detector and the analog-OK detector, each at typical, outside CI
blocks: deps
	mkdir -p build/blocks
	for bench in $(BLOCK_DECKS); do \
	  $(SIGNOFF) sim $(JOBS_FLAG) benches/blocks.toml $$bench --corner tt --out build/blocks/$$bench || exit 1; done

# The datasheet's curves at tt, from the three benches that hold them, run
# into make sim's folder in one signoff sim call
plots: deps rtl layout
	$(SIGNOFF) sim $(JOBS_FLAG) $(CONFIG) wakeup model supply --corner tt --samples 0 --out build/signoff/majvtx.sim
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no -- $(SOURCES); } \
	  > build/plots.commit
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
