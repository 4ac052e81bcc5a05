PYTHON ?= python3
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL = rtl/kr_input_regs.sv rtl/kr_test_chain.sv rtl/kr_logic.sv
JOBS ?= $(shell nproc)

.PHONY: all logic logic-bench layout layout-picture generated check-generated tables crossings standby-corners decoder cell-margin test signoff macro-tt pending clean

all: logic layout check-generated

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

# LAYOUT
layout: build/gds/kr_sense_slice.gds build/gds/kr_sense_quad.gds build/schematic/kr_sense_slice.spice

build/gds/kr_sense_slice.gds build/gds/kr_sense_quad.gds &: layout/kr_sense_slice.py
	$(PYTHON) layout/kr_sense_slice.py build/gds

# signoff takes the slice with the amplifier and gate it instantiates in one file
build/schematic/kr_sense_slice.spice: spice/kr_sense_slice.spice spice/kr_sense_amp.spice spice/kr_obs_gate.spice
	mkdir -p build/schematic
	cat $^ > $@

layout-picture: build/gds/kr_sense_slice.gds
	$(PYTHON) layout/picture.py build/gds/kr_sense_slice.gds doc/kr_sense_slice.png

# GENERATED SOURCES
generated:
	$(PYTHON) tools/gen_array.py spice/kr_array.spice spice/kr_array_full.spice
	$(PYTHON) tools/gen_timing.py
	$(PYTHON) tools/gen_macro_bench.py
	$(PYTHON) tools/gen_procedure_bench.py

check-generated:
	mkdir -p build/generated
	$(PYTHON) tools/gen_array.py build/generated/kr_array.spice build/generated/kr_array_full.spice
	$(PYTHON) tools/gen_timing.py build/generated/kr_timing.spice
	for netlist in kr_array kr_array_full kr_timing; do cmp build/generated/$$netlist.spice spice/$$netlist.spice || exit 1; done
	cd build/generated && mkdir -p bench && cp -r ../../tools . && $(PYTHON) tools/gen_macro_bench.py && $(PYTHON) tools/gen_procedure_bench.py
	for deck in macro column standby decoder procedure; do cmp build/generated/bench/$$deck.sp bench/$$deck.sp || exit 1; done

# DESIGN TABLES AND LONG RUNS (not run in CI)
tables:
	$(PYTHON) char/run.py

crossings: logic
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

standby-corners: logic
	signoff sim signoff/kilrow.toml standby --corner tt,ss_cold,ff_hot,fs_cold,sf_cold -j $(JOBS) --out build/standby-corners

decoder: logic
	signoff sim signoff/kilrow.toml decoder -j $(JOBS) --out build/decoder

cell-margin:
	signoff sim signoff/kilrow.toml cell -j $(JOBS) --out build/cell-margin

.PHONY: offset-300
offset-300: layout
	signoff sim signoff/kilrow.toml offset --corner tt --samples 300 -j $(JOBS) --out build/offset-300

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
