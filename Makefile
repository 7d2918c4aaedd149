PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic/logic_load.spice

.PHONY: all logic sizing test pytest signoff clean

all: logic
	signoff sim signoff/weyreg.toml job --corner tt

logic: $(LOGIC)

$(LOGIC): bench/logic/logic_load.sv bench/logic/synth.tcl bench/logic/to_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c bench/logic/synth.tcl
	$(PYTHON) bench/logic/to_spice.py build/logic/logic_load.v $@

sizing:
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/size.py

test: logic pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
