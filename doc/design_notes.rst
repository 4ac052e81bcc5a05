Design notes
============

Each entry is a failure met while designing, with its cause and fix. Runs
are named by the command that made them. Figures from scratch decks are
from the schematic at the corner given.

Read path timing
----------------

- The first tracking chain (five pairs, each with a 1 x 1 um MOS load)
  gave 530 to 890 mV of bitline swing at SAE across the five corners
  (scratch core deck, registers from kit flip-flops). Cause: each pair took
  about 0.3 ns, far more than the cell needs for 150 mV. Fix: three pairs.
- Three pairs with no MOS load closed the wordline before it reached
  0.9 V and left 35 mV on the bitline at tt. Cause: the chain was faster
  than the decoder's rising edge, and the wordline pulse is the delay
  between GO and tap 2. Fix: 0.42 x 0.3 um MOS loads on each tracking
  stage.
- The first ``make crossings`` put 96 mV at INP at tt, 1.62 V and -40 C,
  and 112 to 117 mV for ff and sf at the same supply and temperature,
  against the 150 mV design target. That run is not a clean one, because
  the precharge and timing netlists changed while it ran. Cause: INP
  trails the bitline behind the mux and cut gate, and SAE came one short
  stage after the wordline closed. Fix: a longer MOS load on the last
  tracking stage only, so INP shares charge with the bitline after the
  wordline has closed. The clean
  ``make crossings`` run afterwards leaves 100 mV at INP at sf, 1.62 V and
  -40 C, the only case below the 150 mV target, with no bit error in any
  of the 20 cases. That case is still open.

Test port
---------

- The fifteen off observation gates drew 214 nA from the bus at ff_hot
  with their inputs at VDD (buffer bench), against a 20 nA budget. Cause: each off T-switch's second switch leaks about 15 nA from
  the bus into its grounded middle node at 125 C. Fix: L = 0.5 um on the
  second switch. The same bench then gave 0.65 nA at ff_hot
  (``signoff sim`` of the buffer bench at ff_hot).

- The observe bench gave a 7.3 mV step on the floating DL1 when its gate
  closed, then 24.5 mV once the follower sources were parked at VDD while
  off (the parking below, ``.ci/run`` of the commit). Cause: the follower's
  source and body moved with its OBS bit, first as the sink switched and
  then as the parking PMOS pulled the source to VDD, and the follower's
  gate carried that step into the floating data line. Fix: no parking and
  no sink switch. A slice's four sinks run whenever VBN is up, so a
  follower's source sits still when its observation gate opens or closes.
  The observe bench then gave a 0.043 mV step at tt (``signoff sim
  signoff/kilrow.toml observe --corner tt``).
- The observe bench gave 14.2 mV of tracking error after one calibration
  of the DL0 follower at the precharge level, applied to DL1's follower at
  1.04 V. Cause: the follower's shift changes with its level and from one
  follower to the next. Fix: the tester calibrates the observed node's own
  follower at two TEST_IN levels (1.1 and 1.7 V), driving DL1 through the
  inject and cut gates of its slice with the clock stopped high. The same
  run gave 0.26 mV, with a calibrated gain of 0.985. The follower grew from
  0.42 x 0.6 um to 0.84 x 0.6 um to halve its threshold spread.
- Isolating the amplifier while it decides (below) made the gate control
  depend on SAE, which would have opened the inject gates in the leakage
  test, where the clock is also stopped high. Fix: with CUT low and INJ
  high both gates stay on whatever SAE does. Only that state lets TEST_IN
  drive a data line, and it is the state of the leakage test and of the
  calibration above.

Sense isolation
---------------

- With the cut gates closed while the amplifier decided, its tail edge
  pulled both selected bitlines down, by 340 mV on the high side at tt
  (first-cut review). Fix: the cut gates conduct only while SAE is low, and
  the inject gates likewise, so the offset found on TEST_IN and the one
  found at the bitlines both come from held charge. The amplifier's tail
  and reset see SAE four inverters late, and the gates open two stages
  after SAE, so they are off before the tail pulls. The column bench at tt
  (``signoff sim tools/crossings.toml column --corner tt`` on a copy with
  more saved nodes) shows the selected data lines flat after SAE, with
  0 errors, 446 mV on the bitline and 278 mV at INP.
- The high data line steps up by about 0.12 V above VDD as the cut gate
  opens (DLB1 at 1.92 V in the observe bench at tt). Cause: the channel
  charge and overlap of the 3 um PMOS cut gate. It comes after the
  decision, on both lines and more on the high one, and the next
  precharge clears it, so it is kept.

Offset procedure
----------------

- The first procedure deck held the whole logic and sixteen bit cells a
  column, and took about 10 s of CPU for each 20 ns read at tt. With the
  planned 2 mV and 0.1 mV sweeps (about 150 reads) a sample would have
  taken more than 20 minutes. Fix: the deck holds the test chain alone
  (the registered read controls are held as the input registers would
  give them), each column is the pass devices of its sixteen cells, and
  the reference at the bitlines is a bisection of the four slices in
  parallel (13 reads to 0.016 mV) in place of the sweep.
- In one continuous transient the search's confirmation reads failed on
  some samples: reads 2 mV from the found offset gave different decisions
  on repeated reads (``signoff sim signoff/kilrow.toml procedure --corner
  tt --samples 2``, 2 of 2 samples in the second run). The bitline and
  TEST_IN offsets of the one sample that completed differed by 3.34 mV.
  Cause, first suspected: the follower sources floated while off and
  carried the history of INP and INN. Fix 1: each follower source is held
  at VDD while its OBS bit is low. The confirmation still failed. Cause,
  second: the default node tolerance (reltol 1e-3) is 1.75 mV at the
  read common mode, the size of the steps being judged. Attempt 2: reltol
  1e-4 and vntol 0.1 uV in the procedure deck. The transient then ran at
  about 0.1 us of simulated time a minute, about 25 minutes of CPU for
  one sample, which 20 samples in CI cannot afford, so the deck keeps the
  default tolerance and the row stays open.
- The bitline bisection of the procedure deck spreads more than the
  offset bench does. Over the first eight samples of ``signoff run
  signoff/kilrow.toml`` the 32 amplifiers gave offsets from -22 to +24 mV
  (read from each sample's session log), about 12 mV sigma, where the
  offset bench gives 4.68 mV sigma over 40 samples. The offset bench
  starts every read from a fresh operating point with the latch set by
  .ic, and the procedure runs one transient. The cause is not isolated.
  The node tolerance above is the first suspect, and it would bias the
  offset bench as well, so the offset_sigma figure must be checked with a
  tighter tolerance before it is trusted.

Energy
------

- Read energy at tt was 2.92 pJ against the 2.5 pJ limit (macro bench,
  ``signoff sim signoff/kilrow.toml macro --corner tt``). A scratch deck
  with the periphery split by block showed the timing block at 0.96 pJ,
  the decoder at 0.12 pJ and the data line precharge at 0.09 pJ, with the
  sense slices at 0.71 pJ, the array at 0.45 pJ and the logic at 0.23 pJ.
  The timing block alone (scratch deck, tt) drew no static current, so
  the figure is switched capacitance.

  Attempt 1: bitline and data line precharge devices from 0.84 to
  0.42 um, the PCH_B driver from 5.04/2.52 to 3.36/1.68 um, and the
  address settle chain's PMOS from 0.84 to 0.42 um. The timing block alone
  fell from 0.92 to 0.77 pJ with its PCH_B load cut from 60 to 35 fF.

Simulation time
---------------

- ``.tran 20p`` made the first core deck run three times longer than
  ``.tran 0.5n``. Cause: ngspice caps the internal step at the print step
  when that is shorter than a fiftieth of the run. Fix: benches use a
  print step of 0.2 ns or more and let the step control follow the edges.
- The whole macro spends about 115 s of its first 155 s expanding
  subcircuits and parameters (ngspice ``rusage all``, column bench at tt),
  about 400,000 deck lines for some 4,000 kit devices. The expansion time
  grows faster than the device count (600 nfet_01v8 alone took 7 s), so
  the benches keep their decks small where the specification allows and
  put no more in the macro deck than the whole circuit needs.
