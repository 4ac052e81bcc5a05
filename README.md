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

The blocks are hand-written SPICE subcircuits in `spice/`. The sense slice is also drawn, by the gdstk script `layout/kr_sense_slice.py` (`make layout`), and every bench of `signoff/kilrow.toml` simulates its extracted netlist. The drawing is below (`make layout-picture`). The logic is SystemVerilog in `rtl/`, synthesised by Yosys to sky130_fd_sc_hd and simulated in ngspice as the kit's cell netlists. The ports are those of the macro's interface, except that the core supply enters on four pins (VDD_ARRAY, VDD_PERIPHERY, VDD_SENSE, VDD_LOGIC) that are joined in the supply ring, so that a testbench can split the read energy by block.

![sense slice layout](doc/kr_sense_slice.png)

## Results

Every figure below is from `.ci/run` on a clean clone of commit 5c25eb7 with an empty HOME (`signoff run signoff/kilrow.toml`). The benches marked extracted simulate the drawn sense slice as Magic extracts it (capacitance only) with every other block on its schematic, with junction areas and estimated wire loads. The buffer bench holds no slice, so it is schematic alone. The observe and leakage rows and the rows after them are the project's own rows for the design review's cases. A shortest read bench at every crossing of process, 1.62 and 1.98 V, and -40 and 125 C is recorded in doc/crossings.rst (`make crossings`, run on the dense slice of 5c25eb7: no error, 200 to 520 mV at INP).

| row | figure | limit | tt | ss_cold | ff_hot | fs_cold | sf_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | errors, bits | 0 | 0 |  |  |  |  | extracted | met |
| function_corners | errors, bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| access_time | CLK to DOUT, ns | at most 8 | 3.56 | 5.47 | 2.72 | 4.33 | 2.86 | extracted | met, 32 % margin at ss_cold |
| bitline_differential | dv BL at SAE, worst read, mV | at least 90 | 330 | 288 | 320 | 226 | 459 | extracted | met, spread 2.03 to 1 |
| dv_inp | dv INP at SAE, worst read, mV (printed beside the row) | design 150 | 330 | 288 | 320 | 226 | 458 | extracted | printed |
| read_energy | pJ | at most 2.5 | 4.75 |  |  |  |  | extracted | missed after three attempts, pending |
| standby_current | nA, all 256 cells in full | at most 100 | 41.0 |  |  |  |  | extracted | met |
| offset_sigma | sigma of 40 samples, mV | at most 12 | 6.05 |  |  |  |  | extracted | met (6.35 mV over 300 samples, `make offset-300`) |
| offset_procedure | worst amplifier of 20 samples, mV | at most 3 | 1.68 |  |  |  |  | extracted | met |
| buffer_tracking | mV | at most 10 | 0.028 | 0.094 | 0.069 | 0.029 | 0.034 | schematic | met |
| buffer_settling | us | at most 2 | 0.31 | 0.29 | 0.37 | 0.27 | 0.34 | schematic | met |
| buffer_phase_margin | deg | at least 60 | 76.7 | 87.4 | 66.1 | 88.4 | 73.3 | schematic | met |
| logic_bench | failures | 0 | 0 |  |  |  |  | RTL | met |
| logic_reset | unknown outputs | 0 | 0 |  |  |  |  | RTL | met |
| access_time_slow_stretch | ns (stretch) | at most 5 |  | 5.47 |  |  |  | extracted | missed, gates nothing |
| observe_tracking | DL1 from TEST_OUT after its follower's two-point calibration, worst of 3 samples, mV | at most 10 | 0.21 |  |  |  |  | extracted | met |
| observe_disturbance | DL1 step when its gate closes, worst of 3 samples, mV | at most 1 | 0.093 |  |  |  |  | extracted | met |
| observe_function | wrong DOUT bits of the other slices | 0 | 0 |  |  |  |  | extracted | met |
| observe_chain_clear | TSO errors in the clear | 0 | 0 |  |  |  |  | extracted | met |
| leakage_ratio | leaky over good column at TEST_IN | at least 10 |  |  | 36.1 |  |  | extracted | met |
| powerup_vdd5_current | VDD5 current with VDD at zero, nA | at most 100 | 7.6 | 6.2 | 17.4 | 5.4 | 28.7 | schematic | met |
| powerup_test_out | highest TEST_OUT in that power-up, mV | at most 300 | 89 | 91 | 84 | 95 | 91 | schematic | met |
| decoder_function | wrong wordlines | 0 |  | 0 | 0 |  |  | schematic | met |
| decoder_address_margin | WL_EN over the last decoder input, % | at least 30 |  | 69.8 | 80.3 |  |  | schematic | met |
| cell_read_margin | worst of 5 samples a corner, mV | at least 100 | | | | | 267 (sf_cold, worst) | schematic | met |
| cell_write_margin | worst of 5 samples a corner, mV | at least 100 | | | | 391 (fs_cold, worst) | | schematic | met |
| model_agreement, read_error_rate_stretch | model | | | | | | | | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_violations | flow | | | | | | | | not built, pending |

The read energy at tt splits by supply as sense 2.65, periphery 1.18, logic 0.43 and array 0.40 pJ. The slice is drawn dense, in four tiers of 32.2 x 53.4 um, with about half the wire of the first drawing on every net that switches in a read, which took the read from 6.46 to 4.75 pJ. The same bench with the schematic slice gave 3.03 pJ before the amplifier's output stage changed, so wiring alone cannot close the row, and it stays on the pending list after three recorded attempts (doc/design_notes.rst, Energy). `signoff run signoff/kr_sense_slice.toml` checks the drawn slice and the quad (DRC in KLayout and Magic, LVS in netgen) and judges offset_sigma with the slice extracted. In the same run the drawn slice and quad were clean in DRC and LVS, and offset_sigma gave 6.05 mV on the extracted slice. signoff keeps that row open because its bench also holds blocks that are not drawn (the bit cells, precharge, mux, write driver and timing block), so it stands in the pending list with its figure. `make offset-300` (300 samples of the offset bench on the extracted slice, 33 minutes of wall time with four jobs) gave 6.35 mV sigma and a mean of +0.16 mV, with no repeat read in disagreement.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It judges the benches against the specification's rows in `signoff/kilrow.limits.toml` (kind models, the whole read path with the slice extracted) and in `signoff/kr_sense_slice.limits.toml` (kind analog, the drawn slice and quad with their DRC, LVS and extracted offset), and prints one verdict line for each. Only SIGNOFF PASS is signed off. While rows or parts are still open, the run ends with SIGNOFF OPEN and `signoff/pending` lists each one with its reason.

On a fresh machine with the kit under `$PDK_ROOT`, the main read bench runs at tt and prints its figures with

    make macro-tt

and the tests (build, pytest, `signoff run` on every configuration in `signoff/`, and the open items) pass with

    make test

`.ci/run` installs what is missing and calls `make test`.

## Bench CPU time

Measured on this machine, one ngspice thread a run. Each figure names the run that made it.

| bench | what one run is | CPU time of one run | runs in CI |
|---|---|---|---|
| macro | the whole macro's pattern, slice extracted | 128 to 247 s a corner, 148 s at tt (`signoff sim signoff/kilrow.toml macro -j 2`) | 5 |
| standby | two accesses and 3 us idle, 256 full cells | 3.4 to 6.5 min a corner (`make standby-corners`) | 1 |
| offset | four slices on kr_timing's SAE, one read path, search and repeat reads in one transient | about 26 s a sample (`make offset-300` with four jobs, 128.5 CPU minutes for 300 samples) | 40, and 40 more in the analog configuration |
| buffer | tracking, two steps, loop gain, start-up, VDD5 before VDD | about 30 s a corner (`signoff sim signoff/kilrow.toml buffer --corner tt`) | 5 |
| procedure | four slices, test chain, one continuous transient | 570 to 690 s a sample with four jobs (`signoff sim signoff/kilrow.toml procedure --corner tt -j 4`), 684 to 817 s in `.ci/run` with eight, above the 3 minute aim | 20 |
| observe | whole macro in test mode, 2 us wait, two-point calibration | about 4.3 min (`signoff sim signoff/kilrow.toml observe --corner tt`) | 3 |
| leakage | whole macro, two transients | 6 to 9 min | 1 |
| decoder | sixteen wordlines in turn | about 110 s a corner (`make decoder`) | 2 |
| cell | read and write margin of one cell | about 1 s a sample (`make cell-margin`) | 25 |
| logic | Icarus bench | 0.14 s | 1 |

`.ci/run` on a clean clone of 5c25eb7 with an empty HOME was green in 3134 s of wall time on 8 cores (52 minutes; the spec check of kilrow.toml 2567 s, its faults 279 s, the analog configuration's offset bench 178 s, 95 pytest tests passed, both configurations SIGNOFF OPEN). It misses the 30 minute aim. The procedure's 20 samples now run to their end and take about 250 CPU minutes of the 350 that the run used, so the procedure's time a sample is what would have to fall, and its attempts are in doc/design_notes.rst (Offset procedure).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and kr_macro.spice on top |
| bench/ | ngspice testbenches (macro, column, standby, offset, buffer, procedure) |
| rtl/ | input registers and test chain, with the Icarus testbench in rtl/tb |
| logic/ | Yosys script and the netlist-to-SPICE converter |
| kilrow/ | the tester's offset procedure and its ngspice session driver |
| char/ | gm/ID, mismatch, delay and cell-current sweeps (`make tables`) |
| layout/ | gdstk drawing of the sense slice and its quad, and the layout picture |
| tools/ | generators of the array, the timing block and the long decks, and the crossing run (`make crossings`) |
| doc/ | design review, design notes, block notes and the crossing table |
| tests/ | pytest tests, test cases and planted faults |
