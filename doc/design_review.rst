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
     - Each observed node drives only the gate of a source follower, whose
       sink runs whenever TEST_EN is high. A T-switch observation gate
       follows, and the bus is parked at VSS while no gate is on.
     - observe bench at tt with three mismatch samples (read, stop CLK
       high, step the token to DL[1], wait 2 us, then calibrate DL[1]'s
       follower at two TEST_IN levels). The error after calibration and
       the step of DL[1] when its gate closes are rows observe_tracking
       and observe_disturbance (see F7).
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
       combinations of process, supply and temperature with no bit error
       and 176 to 454 mV at INP (doc/crossings.rst).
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
     - offset bench, 40 samples at tt (offset_sigma), and ``make
       offset-300`` on the dense slice extracted (6.35 mV sigma over 300
       samples).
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
     - A make target runs the standby bench at every corner. The
       specification holds standby at tt only, so the other corners are
       recorded, not judged.
     - ``make standby-corners`` (5.0 nA at ss_cold to 29.1 uA at ff_hot,
       tabled in the design notes, Standby current).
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
     - Python tests with comparators stuck at 0, stuck at 1 and floating,
       and a pytest case that runs the procedure session in ngspice with
       TEST_IN_P open and requires an error, not an offset.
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
     - macro bench, and the decoder bench that opens each of the sixteen
       wordlines in turn at ss_cold and ff_hot.
   * - S3
     - The routed logic adds clock and port buffers that delay the row
       address past WL_EN.
     - serious
     - The address settle chain holds WL_EN about 1 ns after CLK at tt,
       more than twice the synthesised register and predecoder delay. CLK
       reaches the input registers with no tree, the line drivers serve as
       port buffers, and the flow's SDC holds RA within the WL_EN budget,
       scaled from the transistors to the kit's Liberty.
     - flow bench (flow_setup_slack, 0.093 ns at the slow corner with the
       5 % derate), and the decoder bench on the routed netlist with its
       wire capacitance (70.2 % at ss_cold and 85.2 % at ff_hot against
       30 %, decoder_address_margin).
   * - S4
     - An NMOS follower with its body at VSS has a gain of 0.8 to 0.85, so
       a one-point calibration leaves tens of mV of error.
     - serious
     - The followers have their body tied to their source (isolated p-well
       in deep n-well).
     - The follower gain (0.98 to 0.99) is measured at tt in the sense
       slice notes, and the observe bench calibrates the observed node's
       follower at two TEST_IN levels (see F7). Nodes below about 0.9 V
       are outside the follower's range and have no path to the buffer. No
       PMOS follower is built, so this stands in the datasheet as a known
       limit of observation.

Review of the first cut
-----------------------

The first cut was reviewed on a clean clone with its CI run, its sources
and reruns of the macro bench at three corners with the sense nodes
plotted. Each finding below was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The procedure deck's reads do not repeat. The first read after each
       TEST_IN change disagrees with the second, so 17 of 20 samples stop
       at a confirmation error. Its edges were altered DC sources with no
       breakpoint under a 10 ns maximum step, and its memory grew with
       simulated time.
     - serious
     - Every tester pin and bitline source is a PWL whose corners the
       procedure plans ahead, so each edge is a breakpoint, and a strobe
       source puts breakpoints through each read window. Levels are set at
       later corners while the transient is stopped. The session saves six
       vectors. Ten reads 1 mV either side of each found offset, after
       opposite decisions, must all agree, or the sample fails.
       The repeat reads then showed an SR latch that favoured its last
       decision by 1.3 to 2.4 mV, so the NAND latch is replaced by an
       inverter on each output and a NOR latch.
     - procedure bench, 20 samples at tt on the dense slice extracted
       (offset_procedure): every sample ran to its end with its repeat
       reads in agreement, worst 1.68 mV. A sample takes 570 to 690 s of
       CPU, above the 3 minute aim.
   * - F2
     - The offset bench fires SAE from a buf_2 into one amplifier and
       starts every read from a fresh operating point, while the chip
       fires SAE from kr_timing into four slices and its latch carries its
       state from read to read.
     - serious
     - The offset bench fires SAE from kr_timing, driven by the bench clock
       through a kit buffer, into four slices, and its 13 search reads,
       two warm-up reads and repeat reads run back to back in one
       transient with the latch carrying its state.
     - offset bench at tt on the dense slice extracted: 6.35 mV sigma over
       300 samples (``make offset-300``) with no repeat read in
       disagreement. The README gives both configurations' 40-sample
       figures from CI.
   * - F3
     - The window overswings (175 to 691 mV across the corners), the
       wordline closes after SAE, the amplifier's tail pulls both selected
       bitlines down by up to 340 mV, and the read takes 2.79 pJ.
     - serious
     - The wordline close and WL_EN pull-down are read stacks of the
       kit's SRAM devices, one tracking stage holds the close, and SAE
       waits for a replica of the decoder's falling path, so the wordline
       is shut before SAE. The cut and inject gates conduct only while SAE
       is low, and the amplifier sees SAE four stages late, so it decides
       on held charge.
     - macro bench at the five corners (every read judged, bitlines flat
       after SAE apart from a 60 to 90 mV step up as the cut gates open),
       ``make crossings`` at the 20 crossings with doc/crossings.rst
       renewed, before the slice was redrawn. read_energy is still missed
       (4.86 pJ on the dense slice with the routed logic) and on the pending list, with its three
       attempts in the design notes.
   * - F4
     - dv at SAE is judged on two chosen reads, and the read of row 0 left
       140 mV at fs_cold against 175 mV printed.
     - serious
     - dv is taken on the selected column of every read and the worst is
       kept. Rows 0 and 15 differed because DIN changes at every edge and
       the write driver's data device sat next to the data line, so the
       lines stood 25 to 40 mV apart before the wordline rose. The WDE
       device now sits next to the line.
     - macro bench, dv_bl_mv at every corner.
   * - F5
     - The macro bench cannot fail on a destructive read, a flipped
       half-selected cell or a wrong-row write, and the decoder margin,
       read stability and write margin have no bench.
     - serious
     - q and qb of all 76 simulated cells are checked at the end, the last
       two reads are one cell back to back, a decoder bench opens each of
       the sixteen wordlines in turn, and a cell bench takes read and write
       margin over mismatch samples.
     - macro bench errors; decoder bench at ss_cold and ff_hot
       (decoder_function, decoder_address_margin); cell bench at every
       corner with five samples (cell_read_margin, cell_write_margin).
   * - F6
     - Standby counts 76 of the 256 latches.
     - serious
     - The standby bench holds all 256 cells in full
       (spice/kr_array_full.spice, written by tools/gen_array.py).
     - standby bench at tt (standby_current), and ``make
       standby-corners`` recorded in the design notes.
   * - F7
     - A follower parked at VDD while off steps its node by 24.5 mV when
       its gate closes, and one follower's one-point calibration is
       applied to all (14.2 mV).
     - serious
     - No parking and no sink switch, so a slice's followers run whenever
       TEST_EN is high. The tester calibrates the observed node's own
       follower at two TEST_IN levels, through the inject gates and the
       cut gates. The follower is 0.84 x 0.6 um, and each sits in its own
       p-well in deep n-well on the drawn slice.
     - observe bench at tt with three mismatch samples (observe_tracking,
       observe_disturbance), on the drawn slice.
   * - F8
     - Stale figures in the buffer notes and the review table, tracking
       taken at the bus so the on gate's drop is outside it, no check of
       VDD5 before VDD, and lumped bitline and wordline wires.
     - minor
     - The figures are corrected, tracking is taken from the gate's input,
       and the buffer bench powers VDD5 before VDD with TEST_EN low and
       IBIAS at VSS. The wires stay lumped, so the critical cell is the one
       whose column and row carry the most cells.
     - buffer bench at every corner (powerup_vdd5_current,
       powerup_test_out), and the pytest case of the procedure with
       TEST_IN_P open in ngspice (see R13).
