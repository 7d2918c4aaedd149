PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/logic_load.spice
MODEL := build/model/weyreg.osdi

.PHONY: all logic logic-test layout model records sizing test pytest signoff crossings mode-toggle clean

CROSSINGS := crossings/weyreg_crossings.toml
SHORT_BENCHES := psrr loop startup powerup accuracy dropout step iq toggle toggle_start toggle_drop noref rating

all: logic layout model
	signoff sim signoff/weyreg.toml job --corner tt

layout: build/layout/weyreg_core.gds

build/layout/weyreg_core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/core.py

model: $(MODEL)

$(MODEL): model/weyreg.va
	mkdir -p build/model
	openvaf $< -o $@

logic: $(LOGIC)

build/logic/logic_load.v: bench/logic/logic_load.sv bench/logic/synth.tcl
	mkdir -p build/logic
	yosys -q -c bench/logic/synth.tcl

# synth.tcl writes the JSON netlist beside the Verilog one
build/logic/logic_load.json: build/logic/logic_load.v

$(LOGIC): build/logic/logic_load.json bench/logic/spice_from_json.py
	$(PYTHON) bench/logic/spice_from_json.py $< $@

logic-test: build/logic/logic_load.v
	$(PYTHON) bench/logic/model.py 256 build/logic/logic_expected.hex
	iverilog -g2012 -o build/logic/reset_rtl.vvp bench/logic/reset_test.sv bench/logic/logic_load.sv
	vvp -n build/logic/reset_rtl.vvp +expected=build/logic/logic_expected.hex
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/reset_gate.vvp bench/logic/reset_test.sv \
		build/logic/logic_load.v $(CELLS)/primitives.v $(CELLS)/sky130_fd_sc_hd.v
	vvp -n build/logic/reset_gate.vvp +expected=build/logic/logic_expected.hex

sizing:
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/size.py

test: logic layout model logic-test pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# every bench runs and the record is written with its misses marked; a miss still fails the target
crossings:
	status=0; for bench in $(SHORT_BENCHES); do signoff sim $(CROSSINGS) $$bench > build/crossings_$$bench.log 2>&1 || status=1; done; \
	$(PYTHON) crossings/report.py doc/crossings.md Crossings $(SHORT_BENCHES) && exit $$status

# long records on the behavioural model, outside CI: about 15 min on 3 cores
records: logic layout model
	$(PYTHON) model/records.py --tree "the project's checkout, with this commit's sources"

# the first toggle follows a full-mode start-up from EN by tfirst; 200 us is the row's own
mode-toggle:
	# signoff sim exits non-zero on any miss, and the early toggles miss by design; the report fails on missing results
	-signoff sim $(CROSSINGS) toggle --at tfirst=20u,50u,100u,200u > build/mode_toggle.log 2>&1
	$(PYTHON) crossings/report.py --split=tfirst doc/mode_toggle.md "MODE toggle" toggle

clean:
	rm -rf build
