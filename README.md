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

The blocks are hand-written SPICE subcircuits in `spice/`. The logic is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd and simulated in ngspice as the kit's cell netlists. The ports are those of the macro's interface, except that the core supply enters on four pins (VDD_ARRAY, VDD_PERIPHERY, VDD_SENSE, VDD_LOGIC) that are joined in the supply ring, so that a testbench can split the read energy by block.

## Results

Every figure is from the schematic (no block is drawn yet) with junction areas and estimated wire loads, and from `signoff run signoff/kilrow.toml` of this commit, which `.ci/run` repeats. The observe and leakage rows are the project's own rows for the design review's test-port cases. The three procedure samples that completed gave 2.93, 0.91 and 5.23 mV. A shortest read bench at every crossing of process, 1.62 and 1.98 V, and -40 and 125 C is recorded in doc/crossings.rst (`make crossings`).

| row | figure | limit | tt | ss_cold | ff_hot | fs_cold | sf_cold | status |
|---|---|---|---|---|---|---|---|---|
| function_typical | errors, bits | 0 | 0 |  |  |  |  | met |
| function_corners | errors, bits | 0 | 0 | 0 | 0 | 0 | 0 | met |
| access_time | CLK to DOUT, ns | at most 8 | 2.43 | 3.68 | 1.9 | 3.06 | 1.87 | met |
| bitline_differential | dv BL at SAE, mV | at least 90 | 508 | 249 | 515 | 175 | 691 | met |
| dv_inp | dv INP at SAE, mV (printed beside the row) | design 150 | 337 | 208 | 345 | 174 | 293 | printed |
| read_energy | pJ | at most 2.5 | 2.79 |  |  |  |  | missed, pending |
| standby_current | nA | at most 100 | 27.4 |  |  |  |  | met |
| offset_sigma | sigma of 40 samples, mV | at most 12 | 4.72 |  |  |  |  | met |
| offset_procedure | worst amplifier, mV | at most 3 |  |  |  |  |  | not measured: 17 of 20 samples stop with a confirmation error, pending |
| buffer_tracking | mV | at most 10 | 0.0274 | 0.0635 | 0.0546 | 0.0293 | 0.0328 | met |
| buffer_settling | us | at most 2 | 0.31 | 0.285 | 0.373 | 0.27 | 0.338 | met |
| buffer_phase_margin | deg | at least 60 | 76.7 | 87.4 | 66.1 | 88.4 | 73.3 | met |
| logic_bench | failures | 0 | 0 |  |  |  |  | met |
| logic_reset | unknown outputs | 0 | 0 |  |  |  |  | met |
| access_time_slow_stretch | ns (stretch) | at most 5 |  | 3.68 |  |  |  | met on the schematic, gates nothing |
| observe_tracking | TEST_OUT less calibration less DL1, mV | at most 10 | 14.2 |  |  |  |  | missed, pending |
| observe_disturbance | DL1 step when its gate closes, mV | at most 1 | 24.5 |  |  |  |  | missed, pending |
| observe_function | wrong DOUT bits of the other slices | 0 | 0 |  |  |  |  | met |
| observe_chain_clear | TSO errors in the clear | 0 | 0 |  |  |  |  | met |
| leakage_ratio | leaky over good column at TEST_IN | at least 10 |  |  | 28.4 |  |  | met |
| model_agreement, read_error_rate_stretch | model | | | | | | | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_violations | flow | | | | | | | not built, pending |


## Sign-off

The project needs `signoff`, the sign-off command of this machine. It judges the benches against the specification's rows in `signoff/kilrow.limits.toml` and prints one verdict line. Only SIGNOFF PASS is signed off. While rows or parts are still open, the run ends with SIGNOFF OPEN and `signoff/pending` lists each one with its reason.

On a fresh machine with the kit under `$PDK_ROOT`, the main read bench runs at tt and prints its figures with

    make macro-tt

and the tests (build, pytest, `signoff run` on every configuration in `signoff/`, and the open items) pass with

    make test

`.ci/run` installs what is missing and calls `make test`.

## Bench CPU time

Measured on this machine, one ngspice thread a run. Each figure names the run that made it.

| bench | what one run is | CPU time of one run | runs in CI |
|---|---|---|---|
| macro | ten 20 ns cycles of the whole macro | about 4.5 min at tt (`signoff sim signoff/kilrow.toml macro --corner tt`), more at the cold corners | 5 |
| standby | two accesses and 3 us idle | about 4 min at tt (same command, bench standby) | 1 |
| offset | one slice, 13 reads from fresh operating points | 11.3 s a sample (40 samples in 452 s of user time) | 40 |
| buffer | tracking, two steps, loop gain, start-up | 40 to 87 s a corner | 5 |
| procedure | four slices, test chain, one continuous transient | 7 to 12 min a sample (a sample that stops at a confirmation error is the shorter) | 20 |
| observe | whole macro in test mode, 2 us waits | 6 to 9 min | 1 |
| leakage | whole macro, two transients | 6 to 9 min | 1 |
| logic | Icarus bench | 0.14 s | 1 |

`.ci/run` on a clean clone took 2713 s on 8 cores (its spec check 2610 s), while a crossing run shared two of the cores, so CI misses its 30 minute aim. The procedure bench is most of it, and a machine with 2 cores would need about two hours.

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
