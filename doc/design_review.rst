Design review
=============

The architecture was reviewed before design work by reading it against the
specification. Each finding was worked as a concrete failing case. The
table keeps the case, its severity, what the design does about it and the
test or run that covers it. A case whose test is not written yet says so.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A, WE and DIN change at CLK falling while WL and WDE are still high,
       so the next cycle's data reaches the bitlines of the open row.
     - serious
     - A, WE and DIN are registered on CLK rising. SAE is CLK and the chain
       and a registered read. WL_EN and WDE fall from the first clock stage
       and PCH_B follows a few stages later.
     - macro bench: every input switches exactly at CLK falling, with
       back-to-back complementary writes to rows 0 and 15 of one column and
       to columns 3 and 2 of row 15, read back at every corner, and DOUT
       checked twice in each write cycle.
   * - R2
     - Observing a data line through a passive bus shares its charge with
       200 fF and destroys the value.
     - serious
     - Each observed node drives only the gate of a source follower whose
       current flows while its own OBS bit is set. A T-switch observation
       gate follows, and the bus is parked at VSS while no gate is on.
     - observe bench at tt (read, stop CLK high, step the token to DL[1],
       wait 2 us). The other slices read correctly, but the error after
       calibration (14.2 mV) and the step of DL[1] when its gate closes
       (24.5 mV) miss their aims and are on the pending list.
   * - R3
     - The corner labels had sf and fs swapped, so the weakest cell
       (slow NMOS at 1.62 V) was not in the set.
     - serious
     - Corners tt, ss_cold, ff_hot, fs_cold and sf_cold.
     - macro bench at all five corners, and ``make crossings``.
   * - R4
     - A plain inverter chain does not track the cell current, so the
       differential at SAE varies by more than two to one.
     - serious
     - The tracking stages pull down through a pass device over a latch
       device of the kit's SRAM models, as a cell read does.
     - macro bench prints the SAE delay and the differential at every
       corner. ``make crossings`` ran the shortest read bench at all 20
       combinations of process, supply and temperature with no bit error.
       One case, sf at 1.62 V and -40 C, leaves 100 mV at INP against the
       150 mV design target, and is on the pending list.
   * - R5
     - The budget counted only the bitline, while the cell also discharges
       the data line and the amplifier input behind the mux and cut gate.
     - serious
     - SAE is timed for 150 mV at INP at the weakest crossing.
     - macro bench prints ``dv_inp_mv`` beside ``dv_bl_mv``.
   * - R6
     - The offset budget used the bare mismatch coefficient and missed the
       kit's geometry factor.
     - serious
     - The input pair is sized from the kit's mismatch model (6 x 0.36 um).
     - offset bench, 40 samples at tt. The 300-sample make target is not
       run yet.
   * - R7
     - The CPU budget was several times low.
     - serious
     - Binary searches in place of ramps, one token placement for each
       amplifier, decks kept small.
     - CPU time of each bench is measured and listed in the README.
   * - R8
     - The procedure bench had no bitlines, so kickback on the two paths
       was never compared.
     - minor
     - The procedure deck carries the four critical column networks.
     - offset_procedure row.
   * - R9
     - The background of the critical columns cannot be written in a few
       cycles for both data values.
     - minor
     - The fifteen other cells of each critical column start from .ic with
       alternating background (ones in columns 3 and 11, zeros in 7 and
       15). Ones are judged on column 15 and zeros on column 11, and the
       row takes the worse.
     - macro bench prints the differential of both values as one figure.
   * - R10
     - Read energy recounts to about 2.2 pJ once every line is counted.
     - minor
     - The wordline closes one tap before SAE. The bench splits the energy
       by block group from separate supply sources.
     - macro bench prints ``e_array_pj``, ``e_periphery_pj``,
       ``e_sense_pj``, ``e_logic_pj`` and ``e_vdd5_pj``.
   * - R11
     - Standby at 125 C was not planned.
     - minor
     - A make target is planned for standby at every corner.
     - Not written yet.
   * - R12
     - Fifteen plain off gates leak 0.3 to 0.7 uA into the bus at ff_hot.
     - minor
     - T-switch observation gates.
     - buffer bench at ff_hot with the other fifteen gates off and their
       inputs at VDD.
   * - R13
     - A floating TEST_IN_P or a TCLK parked high makes the search report
       about 64 mV.
     - minor
     - A result within one step of either end is an error, and each result
       is confirmed 2 mV either side.
     - Python tests with comparators stuck at 0, stuck at 1 and floating.
       The ngspice case with TEST_IN_P open is not written yet.
   * - R14
     - Power-up with TEST_EN high leaves the chain random.
     - minor
     - The tester's sequence clears the chain and checks TSO first.
     - Python test that the procedure runs the clear step first, the
       Icarus case from random states in the logic bench, and the clear
       step with TSO checked in the observe bench.
   * - R15
     - With IBIAS missing every observation reads 0 V.
     - minor
     - The tester first observes a precharged DL[0] and requires the
       expected level.
     - buffer bench prints TEST_OUT with IBIAS open.

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At ff_hot a leaky column drops its floating data line out of the
       follower's range in about 120 ns, faster than the buffer slews, so a
       2 uA column reads like a good one.
     - serious
     - The test chain has separate CUT and INJ bits for each slice (24
       bits). The tester closes the inject gates with the cut gates still
       closed and measures the column current at TEST_IN with CLK high.
     - leakage bench at ff_hot: 71 nA at TEST_IN for a good column and
       2015 nA with a 2 uA bench defect on BL15, a ratio of 28.
   * - S2
     - A bench that only uses row 15 cannot see a decoder that opens the old
       row first or two rows at once.
     - serious
     - WL_EN waits for the address settle chain, so the decoder timing is
       taken from WL_EN. The macro pattern alternates rows 0 and 15 with
       opposite data and reads both back.
     - macro bench. A short bench of all sixteen wordlines is not written
       yet.
   * - S3
     - The routed logic adds clock and port buffers that delay the row
       address past WL_EN.
     - serious
     - The address settle chain holds WL_EN about 1 ns after CLK at tt,
       more than twice the synthesised register and predecoder delay.
     - Not built yet: the routed netlist comes with the flow, which is on
       the pending list.
   * - S4
     - An NMOS follower with its body at VSS has a gain of 0.8 to 0.85, so
       a one-point calibration leaves tens of mV of error.
     - serious
     - The followers have their body tied to their source (isolated p-well
       in deep n-well).
     - The follower gain (0.98 to 0.99) is measured at tt in the sense
       slice notes. The observe bench shows 14.2 mV of error from DL[1] at
       1.04 V after the one-point calibration, so a calibration at several
       levels from TEST_IN is still needed. Nodes below the follower's
       range have no path. Both are on the pending list.
