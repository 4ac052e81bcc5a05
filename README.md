# Kilrow

Kilrow is the read path of a 16 x 16 six-transistor SRAM on SKY130 (sky130A, 1.8 V core devices) with a production test port, for the always-on retention memory of an automotive body-control microcontroller. A read returns one four-bit word in a 20 ns cycle. Four StrongARM latch sense amplifiers resolve the differential that the cells develop in a self-timed window, whose sense enable comes from an inverter chain that pulls down through the kit's SRAM devices and so follows the cell current across corners.

The test port follows the mixed-mode built-in self-test structure of Wurtz (Built-In Self-Test Structure for Mixed-Mode Circuits, section IV). A 24-bit shift chain steps analog gates one at a time. A tester can observe any data line or amplifier input through a source follower, a T-switch and a 5 V unity-gain buffer at TEST_OUT, and it can cut an amplifier off its bitlines and drive it from TEST_IN_P and TEST_IN_N to find its offset with a binary search. A column's hot leakage is measured at TEST_IN with the inject gates closed and the cut gates still closed.

## Block diagram

```
  A[5:0] WE DIN[3:0] CLK                TEST_EN TCLK TSI
     |    |     |     |                      |
  +--v----v-----v--+  |   +-----------+   +--v-----------------+
  | input registers|  +-->| timing    |   | 24-bit test chain  |--> TSO
  +--+------+---+--+      | PCH_B     |   | OBS[16] CUT[4]     |
     |row   |col|data     | WL_EN WDE |   | INJ[4] PARK        |
  +--v---+  |   |         | SAE       |   +--+-----------------+
  |row   |<-+---+-- WL_EN-+ tracking  |      | gate enables
  |decode|  |   |         | chain     |      |
  +--+---+  |   |         +--+--------+      |
     |WL[16]|   |            | SAE           |
  +--v------v---v---+        |               |
  | 6T array, 4:1   |        |               |
  | mux, precharge, |        |               |
  | write drivers   |        |               |
  +--+--------------+        |               |
     | DL/DLB[k]             |               |
  +--v-----------------------v---------------v---+
  | sense slice k: cut gates, inject gates from  |<-- TEST_IN_P, TEST_IN_N
  | TEST_IN, StrongARM and SR latch, followers   |--> DOUT[k]
  | and T-switch observation gates               |
  +--+-------------------------------------------+
     | BUS (parked at VSS while no gate is on)
  +--v-----------------------------+
  | 5 V test buffer, level shifter |<-- VDD5, IBIAS
  +--+-----------------------------+
     v TEST_OUT
```

The blocks are hand-written SPICE subcircuits in `spice/`. The logic is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd and simulated in ngspice as the kit's cell netlists. The plan's port table stands, except that the core supply enters on four pins (VDD_ARRAY, VDD_PERIPHERY, VDD_SENSE, VDD_LOGIC) that are joined in the supply ring, so that a testbench can split the read energy by block.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It judges the benches against the specification's rows in `signoff/kilrow.limits.toml` and prints one verdict line. Only SIGNOFF PASS is signed off. While rows or parts are still open, the run ends with SIGNOFF OPEN and `signoff/pending` lists each one with its reason.

On a fresh machine with the kit under `$PDK_ROOT`, the main read bench runs at tt and prints its figures with

    make macro-tt

and the tests (build, pytest, `signoff run` on every configuration in `signoff/`, and the open items) pass with

    make test

`.ci/run` installs what is missing and calls `make test`.

## Bench CPU time

CPU_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and kr_macro.spice on top |
| bench/ | ngspice testbenches (macro, column, standby, offset, buffer, procedure) |
| rtl/ | input registers and test chain, with the Icarus testbench in rtl/tb |
| logic/ | Yosys script and the netlist-to-SPICE converter |
| kilrow/ | the tester's offset procedure and its ngspice session driver |
| char/ | gm/ID, mismatch, delay and cell-current sweeps (`make tables`) |
| tools/ | generators of the array and of the long decks, and the crossing run (`make crossings`) |
| doc/ | design review, design notes, block notes and the crossing table |
| tests/ | pytest tests, test cases and planted faults |
