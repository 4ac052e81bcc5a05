PYTHON ?= python3
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL = rtl/kr_input_regs.sv rtl/kr_test_chain.sv rtl/kr_logic.sv
FLOW = flow/kr_logic_flow.py flow/config.mk flow/kr_logic.sdc flow/cell_map.tcl flow/keep_cells.tcl \
       flow/release_gate_driver.tcl flow/report_corners.tcl
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
JOBS ?= $(shell nproc)

.PHONY: all logic logic-synth logic-bench layout layout-picture generated check-generated tables crossings standby-corners decoder cell-margin test signoff macro-tt pending clean

all: logic layout check-generated

# LOGIC
logic: build/logic/kr_logic.spice build/logic/kr_test_chain.spice

build/logic/kr_logic.json: $(RTL) logic/synth.tcl logic/cell_map.v
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

# The benches take the routed netlist with the flow's clock tree and repairs.
# Its tap and fill cells hold no devices, and the flow script fails if a
# decap or diode is placed, since the routed Verilog leaves those out.
build/flow/kr_logic.v: $(RTL) logic/cell_map.v $(FLOW)
	$(PYTHON) flow/kr_logic_flow.py --work build/flow --netlist $@

build/logic/kr_logic_routed.json: build/flow/kr_logic.v
	mkdir -p build/logic
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $<; hierarchy -check -top kr_logic; write_json $@"

# The flow writes the ports in an order of its own, so they follow the synthesised
# netlist. Each routed net's total capacitance is lumped to VSS.
build/logic/kr_logic.spice: build/logic/kr_logic_routed.json build/logic/kr_logic.json logic/netlist_to_spice.py
	$(PYTHON) logic/netlist_to_spice.py $< $(CELL_LIBRARY) $@ --ports-like build/logic/kr_logic.json \
	  --spef build/flow/kr_logic.spef --origin "placed and routed by the stock OpenROAD flow, with its wire capacitance,"

# Synthesised alone, for comparison with the routed netlist
logic-synth: build/logic/kr_logic_synth.spice

build/logic/kr_logic_synth.spice: build/logic/kr_logic.json logic/netlist_to_spice.py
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
	for deck in macro column standby decoder procedure procedure_chain; do cmp build/generated/bench/$$deck.sp bench/$$deck.sp || exit 1; done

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

# error rate against SAE delay at every corner, one table for the datasheet
.PHONY: model-curve
model-curve: layout
	signoff sim signoff/kilrow.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_cold -j $(JOBS) --out build/model-curve
	@set -e; table=build/model-curve/error_rate_vs_sae.csv; rm -f $$table; \
	for corner in tt ss_cold ff_hot fs_cold sf_cold; do \
	  curve=build/model-curve/spec/model/$$corner/error_rate_vs_sae.csv; \
	  test -s $$curve || { echo "model-curve: no curve at $$corner" >&2; exit 1; }; \
	  test -f $$table || head -n 1 $$curve > $$table; \
	  tail -n +2 $$curve >> $$table; \
	done; echo "model-curve: $$table"

# DATASHEET
# Takes the tables and offsets from the signoff run in SIGNOFF_RUN (make test leaves one), the
# error-rate curve from make model-curve, and reruns the read and buffer decks for their waveforms.
SIGNOFF_RUN ?= build/signoff
# The run's name reaches the script through the environment, so a name that quotes a command
# in backticks (`.ci/run` of 1a2b3c4) is never run by the shell.
SIGNOFF_RUN_NAME ?= the signoff run in build/signoff
export SIGNOFF_RUN_NAME
.PHONY: datasheet
# signoff sim exits non-zero while a row of its bench is missed (read_energy), so its status is
# ignored here. The waves step fails on a run that left no deck or printed no figures.
datasheet: logic layout
	-signoff sim signoff/kilrow.toml macro --corner tt --out build/datasheet/read_tt
	-signoff sim signoff/kilrow.toml macro --corner fs_cold --out build/datasheet/read_fs_cold
	-signoff sim signoff/kilrow.toml buffer --corner tt --out build/datasheet/buffer_tt
	$(PYTHON) tools/datasheet_plots.py waves macro build/datasheet/read_tt
	$(PYTHON) tools/datasheet_plots.py waves macro build/datasheet/read_fs_cold
	$(PYTHON) tools/datasheet_plots.py waves buffer build/datasheet/buffer_tt
	$(PYTHON) tools/datasheet_plots.py rows $(SIGNOFF_RUN) "$$SIGNOFF_RUN_NAME"
	$(PYTHON) tools/datasheet_plots.py plots $(SIGNOFF_RUN) "$$SIGNOFF_RUN_NAME"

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
