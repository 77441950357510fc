SHELL := /bin/bash
CONFIG := signoff/residual_monitor.toml
CONFIGS := signoff/residual_monitor.toml signoff/biquad.toml
BUILD := build

.PHONY: all rtl generated ctrl-bench test pytest signoff crossings clean

all: rtl
	signoff sim $(CONFIG) cal --corner tt --samples 0
	signoff sim $(CONFIG) track --corner tt --samples 0

rtl: $(BUILD)/rtl/cal_ctrl.vvp

generated: $(BUILD)/generated/trim_dac.sp

$(BUILD)/generated/trim_dac.sp: tools/trim_dac_netlist.py
	mkdir -p $(BUILD)/generated
	python3 $< > $@

$(BUILD)/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/rtl/cal_ctrl_tb.vvp: rtl/cal_ctrl.sv tb/cal_ctrl_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

ctrl-bench: $(BUILD)/rtl/cal_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/rtl/ctrl_bench.log
	grep -q '^failures = ' $(BUILD)/rtl/ctrl_bench.log
	grep -q '^unknown_outputs = ' $(BUILD)/rtl/ctrl_bench.log

pytest:
	python3 -m pytest -q tests

signoff: rtl generated
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

crossings: rtl generated
	bash tools/crossings.sh

clean:
	rm -rf $(BUILD)

.PHONY: halving
halving: rtl generated
	python3 tools/halving.py --out $(BUILD)/halving -j 3 cal track rect ac dc
