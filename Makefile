SHELL := /bin/bash
CONFIG := signoff/residual_monitor.toml
CONFIGS := signoff/residual_monitor.toml signoff/biquad.toml
BUILD := build
RUN ?= the last signoff run in build/signoff

.PHONY: all rtl generated layout extracted layout-png ctrl-bench test pytest signoff crossings clean

all: rtl generated layout extracted
	signoff sim $(CONFIG) cal --corner tt --samples 0
	signoff sim $(CONFIG) track --corner tt --samples 0

rtl: $(BUILD)/rtl/cal_ctrl.vvp

generated: $(BUILD)/generated/trim_dac.sp

layout: $(BUILD)/layout/biquad.gds

# magic leaves no gds behind when the script stops on an error
$(BUILD)/layout/biquad.gds: layout/biquad.tcl layout/transconductor.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad.tcl < /dev/null > $(BUILD)/layout/biquad.log 2>&1 || (tail -20 $(BUILD)/layout/biquad.log; exit 1)
	@test -s $@ || (grep -i -B2 -A2 error $(BUILD)/layout/biquad.log; exit 1)

extracted: $(BUILD)/extracted/biquad_merged.spice

$(BUILD)/extracted/biquad_merged.spice: $(BUILD)/layout/biquad.gds tools/merge_fingers.py
	signoff extract -D merged= signoff/biquad.toml biquad
	python3 tools/merge_fingers.py $(BUILD)/extracted/biquad.spice $@

layout-png: $(BUILD)/layout/biquad.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/biquad_layout.png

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

signoff: rtl generated layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

crossings: rtl generated layout extracted
	bash tools/crossings.sh

clean:
	rm -rf $(BUILD)

.PHONY: halving
halving: rtl generated layout extracted
	python3 tools/halving.py --out $(BUILD)/halving -j 3 cal track rect ac dc noise comparator rct rct_offset

.PHONY: datasheet
datasheet: layout-png
	python3 tools/datasheet.py $(BUILD)/signoff/residual_monitor/spec --run "$(RUN)" --document doc/datasheet.md --out doc

# the model's calibration record over 10,000 seeds at each corner, with the sigmas measured last
OFFSET_SIGMA ?= 9.3e-3
COMPARATOR_SIGMA ?= 0.157e-3
.PHONY: records
records: rtl generated layout extracted
	mkdir -p $(BUILD)/records
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name = "records"' \
	  'command = "python3 model/records.py --offset-sigma $(OFFSET_SIGMA) --comparator-sigma $(COMPARATOR_SIGMA)"' \
	  'cell = ["bias", "biquad", "trim_dac", "buffer", "comparator", "tgate"]' 'minutes = 30' > $(BUILD)/records/records.toml
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(BUILD)/records/records.toml records --corner $$corner -j 1 --out $(BUILD)/records/$$corner || exit 1; \
	done
