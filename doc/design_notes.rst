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
  off (the parking below, ``.ci/run`` of the commit). Cause, suspected and
  not isolated: the parking PMOS pulls the follower source up as the gate
  closes, and the follower's gate capacitance carries the step into DL1.
  Open, against the 1 mV aim.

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
