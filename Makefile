# duiker: build and test
PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build

RTL := rtl/duiker_seq.sv
VVP := $(BUILD)/rtl/duiker_seq.vvp

.PHONY: all rtl generated test pytest logic cal clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/duiker_seq_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s duiker_seq_cosim -o $@ $^

# generated sources, committed with their generator
generated: rtl/make_cosim.py benches/make_hold.py
	$(PYTHON) rtl/make_cosim.py wrapper rtl/duiker_seq_cosim.sv
	$(PYTHON) rtl/make_cosim.py include benches/seq.inc
	$(PYTHON) benches/make_hold.py

test: pytest logic

# the main job: calibrate the four test codes at the typical corner, whole circuit
cal: rtl
	signoff sim signoff/duiker.toml cal --corner typ --samples 0

pytest:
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
