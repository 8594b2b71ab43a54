#----------------------------------------------------------------------
# Makefile  majvtx build, benches and sign-off
#----------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/majvtx.toml
BENCHES := wakeup error gain startup pm trim drift
CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: all deps rtl test unit seq-test signoff sim corners plots pending clean

all: rtl

#------------------------------------------------------------------ tools
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

#------------------------------------------------------------------ sequencer
rtl: build/rtl/mvx_seq.vvp

build/rtl/mvx_seq.vvp: rtl/mvx_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/mvx_seq.sv

build/rtl/tb_mvx_seq.vvp: rtl/mvx_seq.sv tests/rtl/tb_mvx_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_mvx_seq -o $@ rtl/mvx_seq.sv tests/rtl/tb_mvx_seq.sv

seq-test: build/rtl/tb_mvx_seq.vvp
	vvp -n build/rtl/tb_mvx_seq.vvp > build/rtl/tb_mvx_seq.log; status=$$?; \
	cat build/rtl/tb_mvx_seq.log; exit $$status

#------------------------------------------------------------------ tests
unit: deps seq-test
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Sign-off runs every bench at every corner, the mismatch run and the
# planted faults. Its verdict is its last line.
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

#------------------------------------------------------------------ benches at typical
sim: deps rtl
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# Every bench at every corner, one run at a time, for the results table.
# Not part of CI, which runs the same benches through signoff run.
corners: deps rtl
	mkdir -p build/corners
	for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 \
	    > build/corners/$${bench}_$${corner}.log 2>&1; done; done
	$(SIGNOFF) sim $(CONFIG) wakeup_codes --corner ss_cold > build/corners/wakeup_codes_ss_cold.log 2>&1
	$(SIGNOFF) sim $(CONFIG) error --corner tt --samples 50 > build/corners/error_sigma_tt.log 2>&1
	$(PYTHON) doc/results.py build/corners/*.log > doc/results.md
	$(PYTHON) doc/results.py --rst build/corners/*.log > doc/results.rst

plots: deps rtl
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
