# duiker: build and test
IVERILOG ?= iverilog
BUILD := build

# Python packages live in a virtual environment made here, so a fresh clone needs nothing
# installed by hand; signoff's post scripts find it first on PATH
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy scipy pytest matplotlib
export PATH := $(abspath $(VENV))/bin:$(PATH)

RTL := rtl/duiker_seq.sv
VVP := $(BUILD)/rtl/duiker_seq.vvp

.PHONY: all rtl venv generated test pytest logic cal crossed mismatch clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/duiker_seq_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s duiker_seq_cosim -o $@ $^

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	@touch $@

# generated sources, committed with their generator
generated: venv rtl/make_cosim.py benches/make_hold.py
	$(PYTHON) rtl/make_cosim.py wrapper rtl/duiker_seq_cosim.sv
	$(PYTHON) rtl/make_cosim.py include benches/seq.inc
	$(PYTHON) benches/make_hold.py

test: pytest logic

# the main job: calibrate the four test codes at the typical corner, whole circuit
cal: rtl venv
	signoff sim signoff/duiker.toml cal --corner typ --samples 0

pytest: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# sequencer bench: prints checks and failures
$(BUILD)/tb/duiker_seq_tb.vvp: tb/duiker_seq_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s duiker_seq_tb -o $@ $^

logic: $(BUILD)/tb/duiker_seq_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/logic.log | grep -E '^(FAIL|checks|failures)'
	@grep -q '^failures = ' $(BUILD)/tb/logic.log

# crossed corners, outside CI: each block's shortest bench at the first three of
# benches/crossed.toml's corners, the detector's reach at all of them, and the whole circuit
# where the clock chain has the least gain
CROSSED_CORNERS := ss_cold_bcs ff_hot_low ff_hot_wcs
CROSSED_BENCHES := det cmp_offset charge hold pd amp
REACH_CORNERS := $(CROSSED_CORNERS) tt_low_cold tt_low_hot tt_high_cold tt_high_hot \
  ss_low_cold ss_low_hot ss_high_cold ss_high_hot ff_low_cold ff_low_hot ff_high_cold \
  ff_high_hot ss_mid_hot
LOCK_CORNERS := ss_low_hot

crossed: rtl venv
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 \
	    --out $(BUILD)/crossed/$$bench-$$corner 2>&1 | head -n 2; \
	done; done
	signoff sim benches/crossed.toml reach --corner $(shell echo $(REACH_CORNERS) | tr ' ' ',') \
	  -j 8 --out $(BUILD)/crossed/reach 2>&1 | grep '^reach '
	signoff sim benches/crossed.toml cal --corner $(shell echo $(LOCK_CORNERS) | tr ' ' ',') \
	  --out $(BUILD)/crossed/cal 2>&1 | grep '^cal '

# clock paths under mismatch, outside CI: amp at 30 fixed-seed samples and nominal at each corner
MISMATCH_CORNERS := typ slow_cold fast_hot

mismatch: rtl venv
	@for corner in $(MISMATCH_CORNERS); do \
	  signoff sim benches/mismatch.toml amp --corner $$corner -j 3 \
	    --out $(BUILD)/mismatch/$$corner 2>&1 | grep -v '^amp '; \
	done
