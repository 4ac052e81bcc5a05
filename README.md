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

The blocks are hand-written SPICE subcircuits in `spice/`. The sense slice is also drawn, by the gdstk script `layout/kr_sense_slice.py` (`make layout`), and every bench of `signoff/kilrow.toml` simulates its extracted netlist. The drawing is below (`make layout-picture`). The logic is SystemVerilog in `rtl/`. `flow/kr_logic_flow.py` takes it through the kit's stock OpenROAD flow for sky130hd, timed at the slow and fast corners with a 5 % derate, and every bench that holds the logic simulates the routed netlist as the kit's cell netlists, with each routed net's capacitance lumped to VSS. The offset procedure's chain deck alone takes the synthesised test chain, and its read deck drives the gate enables from sources that the chain deck checks. The ports are those of the macro's interface, except that the core supply enters on four pins (VDD_ARRAY, VDD_PERIPHERY, VDD_SENSE, VDD_LOGIC) that are joined in the supply ring, so that a testbench can split the read energy by block.

![sense slice layout](doc/kr_sense_slice.png)

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), with the test-point map for a test program in [doc/test_points.csv](doc/test_points.csv). `make datasheet` writes its tables and plots from the last `signoff run` and from `make model-curve`, which runs the read-error model at every corner.

## Results

Every figure below is from `.ci/run` on a clean clone of commit 032b033 with an empty HOME (`signoff run signoff/kilrow.toml` and `signoff run signoff/kr_sense_slice.toml`). The benches marked extracted simulate the drawn sense slice as Magic extracts it (capacitance only) with every other block on its schematic, with junction areas and estimated wire loads, and with the logic as the routed netlist of the stock OpenROAD flow. The buffer bench holds no slice, so it is schematic alone. The model rows come from the Python model, whose parameters its own bench simulates at the same corner, and the flow rows from the flow's own timing at its slow and fast corners. The observe and leakage rows and the rows after them are the project's own rows for the design review's cases. A shortest read bench at every crossing of process, 1.62 and 1.98 V, and -40 and 125 C is recorded in doc/crossings.rst (`make crossings`, run on the dense slice of 5c25eb7 with the synthesised logic: no error, 200 to 520 mV at INP).

| row | figure | limit | tt | ss_cold | ff_hot | fs_cold | sf_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typical | errors, bits | 0 | 0 |  |  |  |  | extracted | met |
| function_corners | errors, bits | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| access_time | CLK to DOUT, ns | at most 8 | 3.44 | 5.40 | 2.67 | 4.47 | 2.83 | extracted | met, 32 % margin at ss_cold |
| bitline_differential | dv BL at SAE, worst read, mV | at least 90 | 318 | 291 | 310 | 222 | 450 | extracted | met, spread 2.03 to 1 |
| dv_inp | dv INP at SAE, worst read, mV (printed beside the row) | design 150 | 318 | 291 | 309 | 222 | 448 | extracted | printed |
| read_energy | pJ | at most 2.5 | 4.86 |  |  |  |  | extracted | missed after three attempts, pending |
| standby_current | nA, all 256 cells in full | at most 100 | 41.4 |  |  |  |  | extracted | met |
| offset_sigma | sigma of 40 samples, mV | at most 12 | 6.05 |  |  |  |  | extracted | met (6.35 mV over 300 samples, `make offset-300`) |
| offset_sigma, drawn slices alone | sigma of 40 samples, mV (`signoff/kr_sense_slice.toml`) | at most 12 | 5.73 |  |  |  |  | extracted | met, SIGNOFF PASS |
| offset_procedure | worst amplifier of 20 samples, mV | at most 3 | 1.68 |  |  |  |  | extracted | met |
| buffer_tracking | mV | at most 10 | 0.028 | 0.094 | 0.069 | 0.029 | 0.034 | schematic | met |
| buffer_settling | us | at most 2 | 0.31 | 0.29 | 0.37 | 0.27 | 0.34 | schematic | met |
| buffer_phase_margin | deg | at least 60 | 76.7 | 87.4 | 66.1 | 88.4 | 73.3 | schematic | met |
| model_agreement | modelled dv against the transistors', % | at most 10 | 4.33 | 3.34 | 7.42 | 3.59 | 4.19 | model | met |
| logic_bench | failures | 0 | 0 |  |  |  |  | RTL | met |
| logic_reset | unknown outputs | 0 | 0 |  |  |  |  | RTL | met |
| flow_setup_slack | worst of slow and fast, 5 % derate, ns | at least 0 | 0.093 |  |  |  |  | routed | met (slow 0.093, fast 0.941) |
| flow_hold_slack | worst of slow and fast, 5 % derate, ns | at least 0 | 0.231 |  |  |  |  | routed | met (slow 0.732, fast 0.231) |
| flow_violations | DRC markers, open nets, antenna violations | 0 | 0 |  |  |  |  | routed | met |
| access_time_slow_stretch | ns (stretch) | at most 5 |  | 5.40 |  |  |  | extracted | missed, gates nothing |
| read_error_rate_stretch | wrong bits a read, log10 (stretch) | at most 1e-9 | -580 | -1042 | -307 | -572 | -1303 | model | met |
| observe_tracking | DL1 from TEST_OUT after its follower's two-point calibration, worst of 3 samples, mV | at most 10 | 0.19 |  |  |  |  | extracted | met |
| observe_disturbance | DL1 step when its gate closes, worst of 3 samples, mV | at most 1 | 0.091 |  |  |  |  | extracted | met |
| observe_function | wrong DOUT bits of the other slices | 0 | 0 |  |  |  |  | extracted | met |
| observe_chain_clear | TSO errors in the clear | 0 | 0 |  |  |  |  | extracted | met |
| leakage_ratio | leaky over good column at TEST_IN | at least 10 |  |  | 36.1 |  |  | extracted | met |
| powerup_vdd5_current | VDD5 current with VDD at zero, nA | at most 100 | 7.6 | 6.2 | 17.4 | 5.4 | 28.7 | schematic | met |
| powerup_test_out | highest TEST_OUT in that power-up, mV | at most 300 | 89 | 91 | 84 | 95 | 91 | schematic | met |
| decoder_function | wrong wordlines | 0 |  | 0 | 0 |  |  | schematic, routed logic | met |
| decoder_address_margin | WL_EN over the last decoder input, % | at least 30 |  | 70.2 | 85.2 |  |  | schematic, routed logic | met |
| cell_read_margin | worst of 5 samples a corner, mV | at least 100 | | | | | 267 (sf_cold, worst) | schematic | met |
| cell_write_margin | worst of 5 samples a corner, mV | at least 100 | | | | 391 (fs_cold, worst) | | schematic | met |

The read energy at tt splits by supply as sense 2.66, periphery 1.19, logic 0.44 and array 0.41 pJ. The routed logic's wire capacitance added about 0.1 pJ to the 4.75 pJ of the synthesised netlist (`.ci/run` of 5c25eb7). The slice is drawn dense, in four tiers of 32.2 x 53.4 um, with about half the wire of the first drawing on every net that switches in a read, which took the read from 6.46 to 4.75 pJ. The same bench with the schematic slice gave 3.03 pJ before the amplifier's output stage changed, so wiring alone cannot close the row, and it stays on the pending list after three recorded attempts (doc/design_notes.rst, Energy). `make offset-300` (300 samples of the offset bench on the extracted slice, 33 minutes of wall time with four jobs) gave 6.35 mV sigma and a mean of +0.16 mV, with no repeat read in disagreement.

The model's stretch row is printed in log10 because every corner lies far below the smallest double. The bench prints each rate as decimal text and `read_error_rate_log10` beside it, and signoff reads the text of the four corners under 1e-308 as 0, while ff_hot reads 4.87e-308. The model's noise figure is an estimate from `.noise` (2.6 to 6.2 mV input-referred), because ngspice has no periodic noise analysis and its devices are silent in transient. Its offset spread comes from 8 fixed-seed mismatch samples of the extracted slice at each corner (5.15 mV at tt, against 6.05 mV from the 40 samples of the offset bench). The model and its parameters are described in doc/design_notes.rst (Read-error model).

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It judges the benches against the specification's rows in `signoff/kilrow.limits.toml` (kind models, the whole read path with the slice extracted) and in `signoff/kr_sense_slice.limits.toml` (kind analog, the drawn slice and quad with their DRC and LVS, and the offset of four extracted slices alone), and prints one verdict line for each. Only SIGNOFF PASS is signed off. In `.ci/run` of 032b033, and again in the two-core run of daff7a5, the read path ended `SIGNOFF OPEN kilrow (not signed off)`, because read_energy is missed and `signoff/pending` lists it with its reason, and the analog configuration ran last and ended `SIGNOFF PASS kr_sense_slice`, so that is the last signoff line of CI. The locked row carries no record of the three attempts, so `signoff run --release` cannot pass while it is missed.

On a fresh machine with the kit under `$PDK_ROOT`, the main read bench runs at tt and prints its figures with

    make macro-tt

and the tests (build, pytest, `signoff run` on every configuration in `signoff/`, and the open items) pass with

    make test

`.ci/run` installs what is missing and calls `make test`.

## Bench CPU time

Measured on this machine, one ngspice thread a run. Each figure names the run that made it. Figures of the two-core `.ci/run` are each run's wall time from its files, with one run on each of the two cores, except the procedure's, which is the bench's own cpu_s. The CPU time of one deck moves by up to a quarter with the load of the machine.

| bench | what one run is | CPU time of one run | runs in CI |
|---|---|---|---|
| macro | the whole macro's pattern, slice extracted | 203 to 288 s a corner, 217 s median (two-core `.ci/run` of 9146194) | 5 |
| standby | two accesses and 3 us idle, 256 full cells | 314 s at tt (two-core `.ci/run` of 9146194) | 1 |
| offset | four slices on kr_timing's SAE, one read path, search and repeat reads in one transient | 19 to 37 s a sample, 28 s median (two-core `.ci/run` of 9146194) | 40 |
| offset, analog configuration | four drawn slices alone, SAE from a kit buffer, the same search | about 12.5 s a sample beside a copy of the old deck at 18.1 s (`build/runs/h2`, design notes); the two-core run below stopped before this configuration | 40 |
| buffer | tracking, two steps, loop gain, start-up, VDD5 before VDD | 23 to 40 s a corner (two-core `.ci/run` of 9146194) | 5 |
| procedure | the test chain alone with its checks, then four slices in one continuous transient with the gate enables from sources | 202 to 272 s a sample (cpu_s, 19 of 20 samples in the two-core `.ci/run` of 9146194; the 20th stopped at its window check, see below), above the 3 minute aim | 20 |
| observe | whole macro in test mode, 2 us wait, two-point calibration | 297 to 308 s (two-core `.ci/run` of 9146194) | 4 |
| leakage | whole macro, two transients | 326 s at ff_hot (two-core `.ci/run` of 9146194) | 1 |
| decoder | sixteen wordlines in turn | 130 to 146 s a corner (two-core `.ci/run` of 9146194) | 2 |
| cell | read and write margin of one cell | 0.8 to 2.3 s a sample (two-core `.ci/run` of 9146194) | 25 |
| logic | Icarus bench | 0.14 s | 1 |
| model | cell, column capacitance, timing, 8 offset samples, .noise, integration time, and a read on transistors | 65 to 107 s a corner (two-core `.ci/run` of 9146194) | 5 |
| flow | the stock OpenROAD flow on two threads and the corner report | 81 s (two-core `.ci/run` of 9146194, 139 instances); `make logic` runs it once more for the benches' netlist | 1 |

`.ci/run` on a clean clone of 9146194 with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`), ran for 5123 s of wall time (85 minutes) and used 10061 s of CPU (167.7 minutes, user and system, children included), as the script prints. It was red. 193 pytest tests passed, and kilrow ended SIGNOFF FAIL on two items, so the analog configuration did not run. Sample 15 of the procedure stopped in a warm-up read when ngspice stepped 101 ps past a window's strobe corner, and the inverted-DOUT fault left function_typical with no value in place of a failed value. Both are fixed after that run (7f0ab99 and 0ed26e1, design notes, Offset procedure). The procedure's other 19 samples took 202 to 272 s of cpu_s, above the 3 minute aim.

`.ci/run` on a clean clone of daff7a5, the same way, passed: 193 pytest tests, kilrow `SIGNOFF OPEN` on read_energy alone with 4 of 4 faults, then `SIGNOFF PASS kr_sense_slice` as the last signoff line. All 20 procedure samples passed (err_mv 0.30 to 2.45, sample 15 at 0.86). It ran on a machine about 1.7 to 2 times slower a core than the run above (procedure samples 340 to 552 s of cpu_s, kilrow's spec 8738 s), and took 10062 s of wall time (168 minutes) and 19502 s of CPU (325.0 minutes), above CI's 120 minutes and 200 CPU minutes. The CPU budget is not met on such a machine (design notes, Simulation time). The run before, on a clean clone of 032b033 with eight cores, was green in 4112 s and used about 419 CPU minutes.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and kr_macro.spice on top |
| bench/ | ngspice testbenches (macro, column, standby, offset, buffer, procedure and the others of `signoff/kilrow.toml`) |
| rtl/ | input registers and test chain, with the Icarus testbench in rtl/tb |
| logic/ | Yosys script and the netlist-to-SPICE converter |
| flow/ | the stock OpenROAD flow's configuration, SDC and script for the logic |
| kilrow/ | the tester's offset procedure, its ngspice session driver, and the read-error model with its bench |
| char/ | gm/ID, mismatch, delay and cell-current sweeps (`make tables`) |
| layout/ | gdstk drawing of the sense slice and its quad, and the layout picture |
| tools/ | generators of the array, the timing block and the long decks, the crossing run (`make crossings`) and the datasheet's tables and plots |
| doc/ | datasheet and test-point map, design review, design notes, block notes and the crossing table |
| tests/ | pytest tests, test cases and planted faults |
