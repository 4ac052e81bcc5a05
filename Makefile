PYTHON ?= python3
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL = rtl/kr_input_regs.sv rtl/kr_test_chain.sv rtl/kr_logic.sv
JOBS ?= $(shell nproc)

.PHONY: all logic logic-bench generated check-generated tables crossings test signoff macro-tt pending clean

all: logic check-generated

# LOGIC
logic: build/logic/kr_logic.spice build/logic/kr_test_chain.spice

build/logic/kr_logic.json: $(RTL) logic/synth.tcl logic/cell_map.v
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/kr_logic.spice: build/logic/kr_logic.json logic/netlist_to_spice.py
	$(PYTHON) logic/netlist_to_spice.py $< $(CELL_LIBRARY) $@

build/logic/kr_test_chain.json: $(RTL) logic/synth.tcl logic/cell_map.v
	mkdir -p build/logic
	KR_LOGIC_TOP=kr_test_chain TMPDIR=/tmp yosys -q -l build/logic/synth_chain.log -c logic/synth.tcl

build/logic/kr_test_chain.spice: build/logic/kr_test_chain.json logic/netlist_to_spice.py
	$(PYTHON) logic/netlist_to_spice.py $< $(CELL_LIBRARY) $@ --top kr_test_chain

build/logic/kr_logic_tb.vvp: rtl/tb/kr_logic_tb.sv $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/tb/kr_logic_tb.sv $(RTL)

logic-bench: build/logic/kr_logic_tb.vvp
	vvp -n build/logic/kr_logic_tb.vvp

# GENERATED SOURCES
generated:
	$(PYTHON) tools/gen_array.py spice/kr_array.spice
	$(PYTHON) tools/gen_timing.py
	$(PYTHON) tools/gen_macro_bench.py
	$(PYTHON) tools/gen_procedure_bench.py

check-generated:
	mkdir -p build/generated
	$(PYTHON) tools/gen_array.py build/generated/kr_array.spice
	cmp build/generated/kr_array.spice spice/kr_array.spice
	cd build/generated && mkdir -p bench && cp -r ../../tools . && $(PYTHON) tools/gen_macro_bench.py && $(PYTHON) tools/gen_procedure_bench.py
	for deck in macro column standby procedure; do cmp build/generated/bench/$$deck.sp bench/$$deck.sp || exit 1; done

# DESIGN TABLES AND LONG RUNS (not run in CI)
tables:
	$(PYTHON) char/run.py

crossings: logic
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# TESTS AND SIGN-OFF
macro-tt: logic
	signoff sim signoff/kilrow.toml macro --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done
	$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
