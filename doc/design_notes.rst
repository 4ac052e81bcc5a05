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

The notes below are on the second timing block, which closes the wordline
from read stacks and fires SAE from a replica of the wordline's falling
edge. Scratch figures come from a copy of the column bench with the timing
block on its own supply and more nodes saved, run by ``signoff sim`` on a
scratch configuration at the five corners.

- The first cut's window gave 175 to 691 mV across the corners, and WL
  fell 0.22 ns after SAE at sf_cold. Cause: most of the delay from GO to
  the close tap was plain logic, and SAE came two gates after its tap
  while the wordline needed seven. Fix: the close gate and the WL_EN
  pull-down became read stacks too, and SAE waits for a replica of the
  decoder's falling path.
- One tracking stage with a 1 x 1 um load, started by GO, fired SAE 0.45
  and 0.79 ns before WL fell at sf_cold and fs_cold (scratch column deck).
  Cause: the close tap rose before the replica wordline had risen, so the
  SAE gate saw a low replica and fired. Fix: a "seen" node that the replica
  wordline sets and GO clears, in the SAE gate.
- The first "seen" node kept SAE high from the clock edge at sf_cold and
  ss_cold. Cause: its keeper NMOS held the node at 0.52 V against the
  precharge PMOS through the low phase. Fix: the keeper is in series with
  a device gated by GO, so it is off while the node precharges.
- With one bare stack started by GO, the wordline never opened at
  sf_cold (10 bit errors) and read late at tt (3 errors). Cause: the stack
  discharged before WL_EN had risen. Starting the stack from the replica
  wordline instead made the window the stack plus the whole falling path,
  939 mV at tt and 1296 mV at sf_cold, because the decoder took 0.5 ns
  from WL_EN to WL falling. Fix: the tracking stack is driven by WL_EN and
  precharged by GO, with a keeper, so CLOSE holds until the clock falls,
  and the decoder's falling path was sized up (its WL_EN PMOS, predecoder
  inverter, final NAND and wordline driver).
- With two tracking stacks (three close and six enable stacks) the
  column deck gave 326 to 663 mV across the five corners on the schematic
  slice, and with three (four close, eight enable) 293 to 417 mV. On the
  drawn slice the SAE line carries about 24 fF a slice, so the 0.84 um SAE
  driver took 2.5 ns to rise at ss_cold, and the first crossing run on the
  drawn slice gave 7.91 ns CLK to DOUT at ss, 1.62 V and -40 C. Fix: a
  3.36 um driver behind a wider NAND.
- Three stacks left 136 mV at INP for fs at 1.62 V and 125 C, the weakest
  cell of the ranges (a single stack reads 17 uA there against 48 uA at
  tt). Two stacks gave 141 mV. Fix: a 0.84 x 0.8 um MOS load on the
  tracking node, which adds the same swing at every corner, gave 176 mV
  (``signoff sim`` of the column bench on a copy of tools/crossings.toml).
- With that load, ``make crossings JOBS=2`` on the drawn slice gave no bit
  error in any of the 20 cases and 176 to 454 mV on the bitline, with INP
  within 5 mV of it, so every case meets the 150 mV target. The sf case at
  1.62 V and -40 C, open after the first cut at 100 mV, now has 382 mV at
  INP. The weakest case is fs at 1.62 V and 125 C (176 mV), and the
  slowest access 6.73 ns for ss at 1.62 V and -40 C. At the five corners
  the macro bench gives 198 mV (fs_cold) to 403 mV (sf_cold), a spread of
  2.04 to 1, against 175 to 691 mV in the first cut
  (``signoff sim signoff/kilrow.toml macro -j 2``).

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
- Attempt 3 on the reads that do not repeat. Cause: every edge was an
  altered DC source, which has no breakpoint, under a 10 ns maximum step.
  Fix: every tester pin and bitline source is a PWL whose corners the
  procedure plans ahead, levels are set at later corners while the
  transient is stopped, a strobe source puts breakpoints through each read
  window, and the session saves six vectors. Ten repeat reads 1 mV either
  side of each found offset, after opposite decisions, now gate each
  sample. On the first drawing of the slice, before its drivers were
  resized, one sample ran to its end with 2.99 mV in 726 s of CPU, and the
  next stopped at its step limit (``signoff sim signoff/kilrow.toml
  procedure --corner tt --samples 2``). On the resized slice the samples
  of a 20-sample run stop at the repeat reads of the bitline reference, for example offsets of +0.008 mV read as
  [1, 0, 0, 0, 0, 0, 0, 0, 0, 0] where they should alternate, in 130 to
  165 s of CPU each. The reads after a decision appear to favour that
  decision, which the offset bench also shows as repeat misses (up to 2 of its
  repeat reads in a sample). The cause is not isolated, and the row stays
  open.

The notes below are on the second procedure deck and offset bench. Scratch
figures come from copies of ``bench/procedure.sp`` driven by
``kilrow.procedure`` with the header and cells of a ``signoff sim`` run of
the procedure bench at tt (sample 2 unless named), and from copies of a
run's ``run.sp`` of the offset bench.

- The first deck's reads did not repeat because its edges had no
  breakpoints. A scratch RC deck showed it directly: a PWL corner added by
  an alter at a stop is stepped over (8.2 ns to 8.6 ns, an edge at 8.5 ns),
  and the 50 Ohm and 2 pF node then rings by about 30 mV under the
  trapezoidal rule. A corner that is in the vector from the start of the
  run stays a breakpoint when its level is altered later. Fix: the
  procedure plans every slot (warm-up, reads, reset, shifts) before the
  run and writes all corner times into the deck. At a stop it alters only
  the levels of later corners. CLK, TCLK, TSI and TEST_EN are fixed PWL
  waveforms through kit buffers.
- The session kept every node and device current (5,456 vectors), not its
  five saved nodes. Cause: ``delete all`` before each stop also deletes the
  save entries, which share the debug list. Fix: the session deletes only
  its old stops and refuses a deck without a save list. A whole sample then
  held 1.41 to 1.43 GB from load to end (scratch, 178 slots).
- With edges on breakpoints the thresholds still moved with the step
  control. The bitline bisection of the four slices gave offsets up to
  1.3 mV apart with no bound in the reads, and 0.25 mV apart with
  breakpoints every 0.2 ns in the decision, against runs with breakpoints
  every 25 ps or reltol 1e-4 throughout. Breakpoint windows cost about four
  time points a corner. Device bypass moved one offset by 1.1 mV and was
  dropped. KLU gave the same decisions as the default solver in 60 % of
  the time and is used in both decks. Fix: ngspice's options act on a
  stopped transient, so each read tightens reltol from 1e-3 to 1e-4 from
  1.5 to 6.5 ns after CLK rises and restores it after. reltol 1e-5 in
  that window moved the four offsets by 0.03 mV at most. Both decks have a
  strobe source whose corners are the window edges, so the window stops
  land on breakpoints.
- The first read after the operating point decided differently from later
  ones (one amplifier read 0.008 mV in a first bisection and -0.15 mV in a
  second). Fix: two warm-up reads at +60 and -60 mV come first in both
  decks and are not used. The second checks that SAE crosses half VDD at
  least 0.3 ns after the window opens and that every DOUT falls at least
  0.2 ns before it closes, so a change in the timing block fails the run
  plainly.
- A ``stop when time = X`` was missed at 1.229 us in one sample, twice,
  and the transient ran to its end (``signoff sim signoff/kilrow.toml
  procedure --corner tt --samples 2 -j 2``). ngspice turns the stop into a
  breakpoint but lost this one. Fix: stops use ``ge`` (``>=`` reads as a
  redirection in a deck), each stop's landing is checked, DOUT and TSO
  may be taken up to 1 ns late, and window stops sit 1 ps before their
  strobe corner and must land within 2 ps.
- The first offset deck of this kind shifted its bitline levels by tens
  of millivolts. Cause: inside an alter vector ngspice reads a negative
  number as a subtraction from the number before it. Fix: the PWL levels
  carry 0.1 V of the common mode and stay positive.
- With the first isolating slice the TEST_IN search and the bitline
  reference differed by 3.3 and 3.1 mV on two amplifiers (scratch, about
  0.2 mV apart between reltol 1e-4 and 1e-5 in the window). The waveforms
  showed the cause: the inject gates' control reached only 0.7 V when the
  amplifier's own SAE turned the tail on, so the gates still conducted for
  about 0.1 ns of the kick, into a 50 Ohm source on one path and into the
  column on the other. A scratch slice with the cut and inject gate control
  three times wider brought the two down to 0.48 and 0.49 mV. Biasing the
  followers during the search moved those offsets by 0.4 to 0.6 mV.
- The repeat reads found a latch that favours its last decision. In the
  procedure deck, with every bisection read preceded by a read at +60 or
  -60 mV, the threshold after a 0 lay above the one after a 1 by 2.3 to
  2.45 mV on all four amplifiers with the schematic slice before its SR
  latch was resized, and by 1.4 to 1.7 mV with the extracted slice
  committed with its layout (scratch, sample 1). Reads at 1 mV either side
  of the midpoint then repeat, but a bisection ends anywhere inside that
  band, and reads 1 mV either side of its result can both give the old
  decision. The first cut's offset bench could not show it, because every
  read started from a fresh operating point with DOUT preset low. It
  persists with reltol 1e-5 and with the column's cells reduced to pass
  devices on fixed nodes. A likely cause is the SR latch's PMOS, whose
  gates are outn and outp and whose drains hold the last read. Open, in
  the slice: the procedure fails a sample on any repeat disagreement, and
  the offset bench prints its misses as ``repeat_misses`` beside
  ``vos_mv``.
- The cause of that memory is the NAND latch. While outp and outn dip
  together at the start of a decision, the NAND whose output holds 0 turns
  its PMOS on, and that output rises and kicks its own input up through the
  PMOS's gate overlap, which helps the side that won the last read. A
  scratch copy of the offset bench searched twice in one transient, one
  bisection after reads at +60 mV and one after reads at -60 mV, and gave
  the threshold after a 0 above the one after a 1 by 2.34 to 2.44 mV with
  the schematic slice (samples 65, 103 and 204) and 1.25 mV with the
  extracted slice (sample 204). With no mismatch the two searches differ by
  2.42 mV, so the memory is systematic. Fix: an inverter on each of outp
  and outn, switching at 0.74 V (0.42 um PMOS, 1.68 um NMOS, DC sweep at
  tt), below the dip, and a NOR latch behind them. The same scratch runs
  then gave -0.22 to -0.27 mV with 0.84 um inverter PMOS and -0.09 mV with
  0.42 um, and SAE to DOUT grew by about 90 ps at 60 mV of input.
- With TEST_IN_P open, DOUT[0] stays low and the search ends with an
  end-of-range error at +63.98 mV, both with the pin bare and with the
  tester's 2 pF left on it (``pytest tests/test_procedure_bench.py -k
  open_test_in_p``, 114 s of CPU, and a scratch copy with the 2 pF).
- The offset bench now fires SAE from the timing block into four slices
  and runs its 13 halvings back to back in one transient, after the two
  warm-up reads and before four repeat reads at 1 mV. It gave 5.50 mV
  sigma over 40 samples at about 30 s of CPU a sample, and 28 of the 40
  samples had one or two repeat misses (``signoff sim
  signoff/kilrow.toml offset --corner tt -j 2``).
- With the committed slice every procedure sample run stopped at the
  repeat test of the bitline reference, 4 of 4 before the run was stopped
  (``signoff sim signoff/kilrow.toml procedure --corner tt -j 2``). That
  is the memory above, and offset_procedure stays unmeasured. The one
  complete sample, on an earlier extraction, gave 2.99 mV worst
  (amplifier 0, -9.66 mV at the bitlines and -6.67 mV on TEST_IN) and
  took 726 s of CPU with a second sample running beside it. A complete
  sample on the schematic slice took 549 s alone (scratch), and a sample
  that stops at the repeat test takes 130 to 164 s.
- The 3 minute aim for a procedure sample is missed. A sample is 2
  warm-up reads, 23 bitline reads, 104 TEST_IN reads and 32 TCLK pulses,
  and each read costs about 100 to 175 time points at about 6 Newton
  iterations each. The test chain is half of the about 1,750 devices and is
  static in every read (a copy without it loaded the matrix in half the
  time). Attempts: KLU in place of the default solver (about 40 % less
  time, same decisions), device bypass (no gain, one offset moved 1.1 mV,
  dropped), and breakpoints every 0.1 ns over 1.2 ns of each read (about
  35 % more time than no window). The tolerance window from 1.5 to 6.5 ns
  costs about 30 % more than none (eight reads, 53.5 s against 41.6 s of
  analysis). Narrowing it saved about a quarter on the earlier timing
  block, but the present SAE edge leaves no room for that.
- The first cut's procedure deck spread its bitline offsets to about
  12 mV sigma against 4.7 mV in the offset bench. With the new deck the
  bitline bisection alone, after the warm-up, gave 6.0 mV sigma and a mean
  of -4.8 mV over 80 amplifiers (20 seeds of the committed slice, a
  scratch copy of the deck), against 5.50 mV sigma and a mean of -6.0 mV
  for the offset bench above. The first cut's deck was not rerun, so its
  spread is put down to its numerics by inference (level edges altered
  with no breakpoint, 10 ns steps, and the first read after the operating
  point). The mean of about -5 mV in both benches is systematic and open
  in the slice.
- With the NOR latch behind its inverters, every procedure sample ran to
  its end and passed its repeat reads. On the schematic slice, 8 samples
  (a scratch copy of ``signoff/kilrow.toml`` with the slice's layout key
  removed, ``signoff sim ... procedure --corner tt -j 4``, stopped after 8
  of 20) gave err_mv from 0.66 to 1.34 mV in 555 to 615 s of CPU each. The
  offset bench on the same copy gave 5.21 mV sigma and a mean of +0.99 mV
  over 40 samples, with no repeat miss. The systematic -5 mV above was the
  earlier drawing's, whose offset with no mismatch was -5.2 mV (notes on
  the dense slice below).

The notes below are on the procedure's CPU time for CI on two cores, whose
aim is 3 CPU minutes a sample (cpu_s of the bench). Scratch figures come from
copies of the decks driven by ``kilrow.procedure`` with the header and cells
of sample 1 of ``build/runs/proc_a``, on the eight-core machine with other
runs beside them, so CPU figures compare only within one batch.

- Before the changes, sample 1 of ``signoff sim signoff/kilrow.toml
  procedure --corner tt --samples 2 -j 2`` took 920 s of CPU with err_mv
  1.10 (sample 2 1.26). In 25 bitline reads the transient took 3,232 time
  points and 18,391 Newton iterations (5.7 a point, with 21 % of the
  points rejected), and matrix load was 70 % of the analysis time
  (``rusage all``). A read costs about 130 points: 37 in the CLK low phase,
  24 from CLK rising to the window and 47 in the reltol 1e-4 window.
- Attempt 1, step control and stops. The window opens on its strobe
  corner with no stop 1 ps ahead of it (two breakpoints 1 ps apart
  restarted the step from 0.1 ps), it closes 3.5 ns after CLK rises in
  place of 6.5 ns (SAE crosses half VDD at 1.98 ns and the latch splits by
  3.0 ns at tt), DOUT is read at 9 ns under the loose tolerance, the
  level and TSI edges share the breakpoints of the CLK fall, and both
  tolerances carry abstol 1e-10 and device bypass. In scratch runs each
  of these moved no bitline offset by more than 0.047 mV. Sample 1 then
  took 489 s with err_mv 1.13 (``build/runs/proc_a``). Sample 2 failed: a
  DOUT stop was lost and the next point fell exactly 1 ns later on the
  CLK fall corner, which the rounding of the two times put just past the
  1 ns allowed. Fix: the session compares landings to a femtosecond.
- Tried and dropped in the same scratch runs: Gear integration (38 % more
  points, and one decision changed), trtol 20 (offsets moved 0.11 mV
  outside the window and 0.58 mV in it), reltol 2e-3 outside the window
  (the window stop then landed 21.6 ps late), a window to 3.0 ns (3 %
  fewer points, one offset moved 0.03 mV), 0.3 ns tester edges (no
  gain), itl4 30 (no change), a 12 ns period with DOUT read 4.9 ns after
  CLK rises (DOUT1 at 0.702 V in a read near its offset) and XSPICE
  registers for the chain (one adc_bridge on a static node took the time
  points of 60 ns from 336 to 819).
- Where the rest went: the test chain. Its 886 devices add 4,623 of the
  deck's 8,906 equations, because every kit FET carries the body
  resistor network (rbodymod 1), and in four reads a copy with the chain
  replaced by fixed sources took 13.2 s of CPU against 35.9 s. Device
  bypass saved only about 25 % of the chain's load time, since the first
  iteration of every time point is never bypassed.
- Attempt 2, two decks. The chain deck holds the test chain on
  transistors with its three tester pins, and runs the plan's TCLK, TSI
  and TEST_EN. It checks TSO after every shift and every gate enable and
  PARK at the first CLK rise of each run of reads against the read deck.
  The read deck drives the enables and PARK from PWL sources that follow
  the chain's logic (every gate shut while TCLK is high). To test the
  split, a joined copy of the read deck took the chain back at its end,
  so every other device drew the same mismatch. Over a whole sample the
  joined copy and the split gave the same four bitline offsets and the
  same TEST_IN offsets except one, 0.031 mV (one search step) apart, in
  608 s against 294 s of CPU (scratch, side by side). The chain deck alone
  took 29.6 s, and 23.6 s with bypass and abstol 1e-10. With reltol 1e-2
  the chain deck failed its own check (CUT[2] and CUT[3] wrong at 980 ns),
  so its tolerance stays at the default. ``signoff sim
  signoff/kilrow.toml procedure --corner tt --samples 2 -j 2`` then gave
  cpu_s 191.9 and 197.5 with err_mv 1.09 and 0.66 (``build/runs/proc_b``).
- Attempt 3, the reference's own reads. The bitline bisection takes 11
  halvings in place of 13, to a 0.0625 mV bracket, the search's own step.
  The tester's sequence is unchanged. Four samples then gave err_mv 0.48
  to 1.30 mV in 224 to 257 s of CPU (``--samples 4 -j 2``,
  ``build/runs/proc_c``), with more runs beside them than in
  ``build/runs/proc_b``. The same deck's CPU time moves by a quarter with
  the load of this machine, so the aim is judged on the two-core CI run.
- In the two-core ``.ci/run`` of 9146194, sample 15 stopped in its second
  warm-up read: the window's opening stop landed at 31.601 ns, 101 ps
  after its strobe corner, against 20 ps allowed. ngspice stepped past
  both the strobe corner and the stop's own breakpoint, as it did for 2 of
  about 900 window closes in the offset bench. The other 19 samples gave
  err_mv 0.30 to 2.45 mV in 202 to 272 s of cpu_s. Fix: the opening may
  land up to 150 ps late, half the 0.3 ns by which the warm-up requires
  SAE to follow the opening, so the window still opens before SAE rises.
  The bench then ran sample 15 to its end with err_mv 0.86 (scratch, the
  same header and cells, 197.5 s of cpu_s beside the CI run).
- The inverted-DOUT fault (the slice's output driver on q) was moved to the
  macro bench's function_typical row, whose run is shorter than the
  observe bench's. In the two-core ``.ci/run`` of 9146194 the fault check
  failed: the patched slice no longer matches its schematic, so its
  extracted nets keep their generic names, and the macro bench's probes of
  the slice's INP and INN find no vector. The row then gives no value
  (the deck itself counted 48 wrong bits), and a row with no value is not
  a row gone from pass to fail. Fix: the fault names observe_function
  again, whose probes are nets of the macro.
- Two checks of the procedure are looser than before this work, and both
  stay open. The warm-up used to require the last DOUT edge 0.2 ns before
  the tight window closed, and now only before DOUT is read at 9 ns,
  because DOUT switches 3.5 to 4.3 ns after CLK rises and the window
  closes at 3.5 ns. The evidence for the shorter window is scratch runs
  with identical offsets against a window to 6.5 ns (25 bitline reads
  here, eight samples of each offset bench), not a check in every run.
  The window's opening may also land 150 ps late in place of 20 ps. A
  check that the latch has split before the window closes needs its
  internal nodes saved, and is not built.
- The offset benches took the same kind of change for CI on two cores:
  device bypass with abstol 1e-10, and a step window of 1.5 to 4 ns after
  CLK rises (2.5 to 5 ns after the bench clock in the analog
  configuration) whose stops land on their own breakpoints in place of a
  strobe source. Level edges stay 1 ns after CLK falls, because moving
  them to the CLK edge shifted SAE of the read path by up to 0.11 ns on one
  sample. Run beside copies of the old decks, a sample took 27.1 s of CPU
  against 39.4 s on the read path and 12.5 s against 18.1 s on the slice
  (40 samples each). The offset bench gave 6.05 mV sigma (6.05 before) and
  the analog configuration 5.74 mV (5.73), with no repeat miss. Single
  offsets moved by up to 0.14 mV (rms 0.04 mV), about as far as the old
  decks lie from reltol 1e-5 in the window (up to 0.11 mV), and closing
  the window at 6.5 ns changed no offset in eight samples of each
  (``signoff sim signoff/kilrow.toml offset --corner tt``,
  ``build/runs/h2/final40``, and the same for
  ``signoff/kr_sense_slice.toml`` in ``final40_slice``). ngspice stepped
  past 2 of about 900 window-close stops (21 and 118 ps late), so a close
  may land up to 1 ns late while an opening must land within 2 ps.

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

  Attempt 2: the second timing block, with the clock buffer at half width,
  narrower write enable and PCH_B drivers, four address settle stages in
  place of six, the eight-stage precharge delay replaced by the wordline
  replica, and no equaliser in the precharge blocks (PCH_B gate load from
  about 32 to 21 fF). In the scratch column deck at tt the timing block
  fell from 0.72 to 0.62 pJ in one read, with 160 fJ of it on PCH_B,
  123 fJ on WL_EN and 82 fJ on SAE, before the SAE driver was widened for
  the drawn slice. The whole read stayed above the limit: 3.03 pJ at tt on
  the schematic slice (sense 1.12, periphery 1.00, logic 0.47, array
  0.40; macro bench on a copy with waveforms), and 6.22 pJ on the drawn
  slice (``signoff sim signoff/kilrow.toml macro``), where the sense supply
  takes 3.97 pJ. On the drawn slice the timing block takes 0.97 pJ, 454 fJ
  of it on SAE, because the extracted slice puts about 24 fF of wire on
  SAE (8 fF of it to BUS and 8 fF to VBN), and the sense supply draws
  0.44 to 0.72 mA for about 2 ns at each SAE edge (column bench on a copy
  with the timing block split by section, drawn slice, tt). The
  amplifiers' own reset takes about 0.54 pJ of the sense share at clock
  fall and 0.46 pJ at SAE on the schematic slice, so the row cannot be met
  from the timing block alone. Open.

  Attempt 3: the slice redrawn dense, with about half the wire on every
  net that switches in a read (notes on the dense slice below). Read
  energy at tt fell from 6.46 to 4.75 pJ (sense 2.65, periphery 1.18,
  logic 0.43, array 0.40), which still misses the limit. The schematic
  slice's 3.03 pJ is the floor that wiring alone can reach, so the row
  stays on the pending list with this figure. The remaining energy is
  the amplifiers' reset, the gate control and SAE buffer of four slices,
  PCH_B and WL_EN in the timing block, the bitlines of sixteen columns and
  the input registers, and each would need a change of architecture.

Macro bench coverage
--------------------

The macro bench takes dv at SAE on the four selected columns of every read
of its pattern, signed by the data expected, and reports the worst as
dv_bl_mv with the same figure at INP beside it. At the end of the run it
checks q and qb of all 76 simulated cells against the pattern, so a flipped
half-selected cell or a write into the wrong row counts as bit errors, and
its last two reads are the same cell of row 0, back to back.

- Row 0 read less than row 15 (140 against 175 mV at fs_cold in the first
  cut). On the second timing block the six reads at tt gave 353 to
  477 mV, lowest on pattern read 3 (row 0) and read 8, the two reads that
  follow a read of the opposite data (macro bench on a copy with waveforms,
  ``signoff sim`` at tt and fs_cold). Cause: DIN changes at every rising
  edge, reads too, and the write driver had its data NMOS next to the data
  line. Turning it on shared the line with the stack's middle node and
  coupled its gate, so DL and DLB stood 25 to 40 mV apart before the
  wordline rose, against the read in read 3 (+40 mV) and with it in read 2
  (+31 mV). Which way the step goes depends on the data and on whether the
  last cycle was a write. Fix: the WDE device sits next to the line and
  the data device below it. The offset before the wordline rises is now
  below 1 mV, and the reads span 396 to 429 mV at tt and 252 to 302 mV at
  fs_cold. What is left follows the wordline width, which differs by up to
  0.1 ns from read to read as the WL_EN pulse changes shape.
- With the amplifier isolated at SAE, the selected bitlines stay flat after
  SAE apart from a common step of 60 to 90 mV up as the cut gates open
  (same runs, and the macro bench at tt on the drawn slice, where the six
  reads span 289 to 317 mV). The first cut's pull-down of 200 to 340 mV is
  gone.
- The decoder bench (bench/decoder.sp, ``make decoder``) opens each of the
  sixteen wordlines in turn in reads, with the rows ordered so that most
  address bits toggle, and checks that no other wordline passes a quarter
  of VDD. It also takes the margin of WL_EN over the last changing decoder
  input, both from CLK. ``make decoder JOBS=2`` gave 0 errors and a margin
  of 69.8 % at ss_cold and 80.3 % at ff_hot.
- The cell bench (bench/cell_margin.sp, ``make cell-margin``) gives the
  read margin from the N-curve of the low storage node, wordline on and
  both bitlines at VDD, and the write margin as the bitline level at which
  the cell flips. Each sample draws four cells, one for each side of each
  margin. ``make cell-margin JOBS=2`` (five samples at each corner) gave a
  worst read margin of 267 mV at sf_cold and a worst write margin of
  391 mV at fs_cold, as the corner labels predict.

Standby current
---------------

- standby_current counted 76 of the 256 latches, because the cells outside
  the critical row and columns are pass devices alone. Fix: the standby
  bench includes spice/kr_array_full.spice, which tools/gen_array.py
  writes with all 256 cells in full, and starts each of them from .ic. At
  tt it gives 39.3 nA from every supply and pin (``signoff sim
  signoff/kilrow.toml standby --corner tt``, 3 minutes of CPU), of which
  the array is 5.3 nA, the periphery 18.5 nA, the sense slices 6.9 nA and
  the logic 2.5 nA.
- ``make standby-corners JOBS=2`` runs the same bench at every corner
  (3.4 to 6.5 minutes of CPU a corner). Currents are in nA, from a
  transient 2 to 3 us after the last access, all 256 cells full:

  .. list-table::
     :header-rows: 1

     * - corner
       - total
       - array
       - periphery
       - sense
       - logic
       - VDD5
     * - tt
       - 42.4
       - 5.0
       - 18.2
       - 11.6
       - 1.5
       - 0.15
     * - ss_cold
       - 5.0
       - 2.0
       - 0.3
       - 1.5
       - 1.1
       - 0.09
     * - ff_hot
       - 29100
       - 2340
       - 15500
       - 6700
       - 141
       - 8.8
     * - fs_cold
       - 6.0
       - 2.0
       - 0.6
       - 1.9
       - 1.1
       - 0.23
     * - sf_cold
       - 7.8
       - 3.0
       - 0.6
       - 1.7
       - 2.3
       - 0.09

  The total also counts the test pins. The tt figure is 3 nA above the
  first run because the sense slice changed between the two. At ff_hot the
  periphery leads. An operating point of the decoder and the timing block
  alone (scratch deck, ff, 1.98 V, 125 C, WL_EN low) gives 10.0 uA in the
  decoder, against 6.4 uA before its falling path was sized up, and
  2.4 uA in the timing block, against 2.8 uA in the first cut. The
  specification holds standby at tt only, so this is recorded, not a row.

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
- The observe and leakage decks take KLU and keep their 2 ns step limit.
  Observe at tt with 3 samples took 2254 s of CPU for its four runs before
  and 1268 s after (``signoff sim signoff/kilrow.toml observe --corner tt
  --samples 3 -j 2``, ``build/runs/h1/obs_base`` and ``obs_new``), and
  leakage at ff_hot 463 s before and 307 s after (``leak_base`` and
  ``leak_new``). Every leakage figure is unchanged (ratio 36.115). The
  observe rows moved by 0.7 uV at most (tracking worst 0.18695 to
  0.18622 mV, disturbance worst 0.091 mV in both). Sample 1's DL1 levels
  after the read moved by 1.5 mV, against 7.3 mV between the deck and a
  reltol 1e-4 copy at tt, so the absolute read levels of this deck hold
  to a few mV while the differences that the rows use hold to about 10 uV
  (scratch).
- Dropped on the same decks: a 10 ns step limit (trapezoidal ringing of
  0.18 mV from point to point on the floating DL1 and about 170 nA on the
  TEST_IN currents), 3 to 5 ns limits (15 to 30 uV on DL1 against 1.4 uV
  at 2 ns), device bypass (DL1 droop from 2.35 to 1.58 mV), Gear at 10 ns
  (more time points) and minbreak 0.15 ns (2 % fewer iterations). The
  chain's TCLK pulses take about 2,500 of an observe run's 6,060 time
  points, because each PWL corner restarts the step.
- The two-core ``.ci/run`` of daff7a5 was green but took 168 minutes and
  325 CPU minutes, against CI's 120 minutes and 200 CPU minutes. Cause:
  that machine ran about 1.7 to 2 times slower a core than the one of the
  9146194 run (85 minutes, 167.7 CPU minutes), with procedure samples at
  340 to 552 s of cpu_s against 202 to 272 s, and nothing else on the two
  pinned cores. Fix: none yet. The budget needs the suite's CPU cut by
  about 40 % to hold on such a machine. The procedure's 20 samples took
  8682 s of the 19502 s (sum of their cpu_s), the largest share.

Drawn slice
-----------

The first drawing of the slice, by ``layout/kr_sense_slice.py`` (``make
layout``), was one NMOS row along VSS and one PMOS row along VDD, each
inside its own tap ring, with two met2 channels between them. The notes on
the dense slice below describe the drawing that replaced it. Every terminal reaches its row's
channel on a met1 stub, and a net that both rows use crosses between the
channels on a met3 link. The slice is placed as a mirror image about the
amplifier's axis, and the pairs that set the offset (INP and INN, dp and
dn, outp and outn, q and qb, DL and DLB, TIP and TIN) sit on mirrored
tracks between shields tied to the rows' rings. The input pair is a cross
quad in two diffusion rows with a shorted dummy at each end of each row.
The four followers sit in two deep n-wells, each in its own p-well hole
with a p-tap ring strapped to its source. ``kr_sense_quad`` abuts four
slices, whose rails, shields and shared tracks (TIP, TIN, VBN, BUS, SAE)
run to the slice edges. DRC (KLayout and Magic) and LVS are clean for
both cells (``signoff run signoff/kr_sense_slice.toml --only drc,lvs``),
and ``tests/test_layout.py`` checks that the pair nets' terminals are
mirror images.

The figures below are from that first drawing, extracted, at tt unless a
corner is named, each from the run given in the notes that follow.

================================  ===============  ============
figure                            drawn slice      schematic
================================  ===============  ============
slice size                        92.2 x 40.3 um
offset sigma, 40 samples          4.48 mV          4.72 mV
offset mean, 40 samples           -3.27 mV
CLK to DOUT, column bench         4.82 ns          2.57 ns
CLK to DOUT, column, ss_cold      7.91 ns          4.05 ns
dv at SAE, column bench           249 mV           411 mV
DL1 step, observe bench           0.006 mV         0.028 mV
================================  ===============  ============

The offset rows come from ``signoff sim signoff/kr_sense_slice.toml
offset --corner tt`` (out folder ``build/runs/layout/offset_40``, 17 CPU
minutes). The schematic's 4.72 mV is the first cut's figure, taken on
the earlier offset deck.

- The shorted dummies were kept by LVS while their gates were on VSS,
  since only a device whose gate, source and drain share one net is
  dropped. Fix: each dummy's gate is strapped to its own outer region,
  which is strapped to the tail.
- Magic counts a p-tap as p-diffusion for the poly contact spacing of
  0.235 um (licon.9), which the first ring and the gap after each gate
  contact broke. Fix: 320 nm from a gate contact to the next diffusion,
  and 235 nm from every poly contact to the rings.
- The first full slice (one input pair row AABBBBAA, one track a net,
  the gate control at the left end and the SAE buffer at the right end)
  gave a systematic offset of +16.2 mV at tt with no mismatch, against
  0.008 mV for the schematic (``signoff sim signoff/kr_sense_slice.toml
  offset --corner tt --samples 0``, out folders
  ``build/runs/layout/offset_nominal`` and
  ``offset_nominal_schematic``). With every parasitic capacitor removed
  from the extracted netlist the offset was 0, and with every coupling
  capacitor moved to ground it was still 16.2 mV, so the cause was the
  unequal load of the two halves (INP 17.6 fF against INN 14.5 fF, DL
  15.2 fF against DLB 7.7 fF). Fix: the mirrored placement, the cross
  quad, the shielded pair tracks and mirrored links. INP and INN now
  carry 18.3 and 18.5 fF of wiring, DL and DLB 9.0 and 8.8 fF.
- The remaining systematic offset is -5.2 mV at tt with no mismatch
  (scratch copy of the offset deck with SAE held high for 7 ns and the
  read at 7.4 ns, on the netlist of ``build/runs/layout/offset_final4``).
  Removing the parasitics of any one group of nets (DL and DLB, outp and
  outn, the tail and saed, the gate controls) moves it by 1 to 3 mV and
  none removes it, which points at timing. On the extracted slice cut_off
  reaches half swing at 1.39 ns and saed at 1.32 ns (same deck, 20 mV
  input), so the cut gates close after the tail starts and the kickback
  reaches the data lines through them. cut_off carries 30 fF of wiring
  beside the 8 fF of gates that the schematic assumed. This is open: the
  gate control's 0.84 um pull-up stacks, or the amplifier's delay from
  SAE, need a change in the schematic.
- The extracted slice is slower than the schematic. From SAE at half
  swing to DOUT took 2.92 ns against 0.81 ns (same deck, 20 mV input),
  with saeb, saed, outp, outn, q and qb each carrying 18 to 40 fF of
  wiring. Stubs and tracks at minimum width with pads at the vias cut it
  to 2.59 ns. The two channels hold about 60 tracks, and every net that
  both rows use pays for their depth. On the column bench the extracted
  slice gives 4.82 ns from CLK to DOUT at tt and 7.91 ns at ss_cold,
  against 2.57 and 4.05 ns on the schematic, and 249 and 221 mV of
  bitline differential against 411 and 361 mV (``signoff sim
  tools/crossings.toml column``, out folders ``column_tt2``,
  ``column_ss_cold2``, ``column_tt_final_schematic`` and
  ``column_ss_cold_schematic`` under ``build/runs/layout``). The
  differential falls because INP and DL carry about 27 fF more each. The
  access time at ss_cold is 1 % inside its limit, so this is open, and a
  denser slice with shallower channels is the next step.
- Near the trip point the latch did not resolve within the first offset
  deck's 3.4 ns read, so all four runs of ``signoff sim
  signoff/kr_sense_slice.toml offset --corner tt --samples 4`` (out folder
  ``build/runs/layout/offset_s4``) stopped with an undecided latch or a
  DOUT that had not yet followed it. The reworked deck, with SAE from the
  timing block and four slices, resolves every read on the drawn slice
  (out folder ``offset_s4b``, four samples from -10.1 to +1.2 mV).
- The first observe run on the extracted slice stepped the floating DL1
  by 1.42 mV when its observation gate closed, against 0.028 mV on the
  schematic (``signoff sim`` of the observe bench at tt with no samples,
  out folders ``build/runs/layout/observe_tt`` and
  ``observe_tt_schematic``). Cause: DL's track lay beside BUS in the top
  channel, about 1 fF, and BUS falls when the gate closes. Fix: DL and
  DLB moved between shields. The step is now 0.006 mV and the tracking
  error 0.045 mV, with no wrong bit (out folder ``observe_tt3``).
- The layout fault (``tests/faults/sense_driver_on_q.patch``, the output
  driver's gate on q) gives 3 wrong bits in observe_function, against 0
  on the drawn slice in ``observe_tt3``. The figure is from the fault's
  copy in ``signoff run signoff/kilrow.toml --only faults`` (out folder
  ``build/runs/layout/faults``). That run was stopped while it
  repeated the whole specification on a clean copy, so the faults check
  itself has not completed.
- The drawn slice's wiring made the gate control and the SR latch slow
  (first bullet on isolation timing and the bullet on speed above).
  Attempt 1 on the schematic and the script together: the SAE input
  inverter, the two OAI gates and their inverters and the eight SR latch
  devices at twice their width, with the two middle SAE inverters kept
  small so they delay saed. A scratch deck on the re-extracted slice (one
  slice with its column, SAE from a buf_2, 20 mV input, tt) gave cut_off at
  half swing 0.55 ns after SAE and saed 0.66 ns after, against 1.10 and
  0.95 ns before, and SAE to DOUT 2.08 ns against 3.02 ns on the earlier
  extraction of the same deck. DRC and LVS stay clean and the slice keeps
  its 92.2 x 40.3 um. The figures in the table above are from before this
  change, and the signoff run of the commit replaces them in the README.
  ``make crossings`` (doc/crossings.rst) and the macro figures of the
  timing notes above were also run on the first drawing, before this
  change.
- The analog configuration's offset_sigma failed in the first clean-clone
  CI run (``.ci/run`` of 6c0e9b6) although its figure was 5.48 mV against
  12 mV. Cause: its offset bench also holds the bit cells, precharge, mux,
  write driver and timing block, which are not drawn, and a row of kind
  analog must hold on extracted netlists. The row is on the pending list
  with its figure, since those blocks are not meant to be drawn.

Dense slice
-----------

The slice is redrawn as four tiers stacked along the axis of the input
pair, each an NMOS row and a PMOS row with two met2 channels between them.
Every other tier is turned over, so neighbouring tiers share a rail and
its tap ring. From the bottom:

- the amplifier, with the SAE buffer at its left end and the NOR latch
  and DOUT driver at its right end, beside the rn inverter;
- the cut and inject gates, with the CUT inverter and the two gate
  controls at their left;
- the four followers in one deep n-well, each in its own p-well, with
  their sinks;
- the four observation gates.

Each tier is mirrored about the same axis, so INP and INN, DL and DLB and
the follower outputs climb between tiers on mirrored met3 links. A channel
keeps its shields only across the zone that its pair nets span. Nets that
stay outside the zone (the SAE buffer, the gate control, the NOR latch)
take the first free track, however near the row. Switching nets that are
their own mirror image inside the zone (saed, tail, cut_off, cut_on) take
the tracks nearest the rows, ahead of a shield. VDD and VSS rails are
joined by met3 straps at the slice edges. The slice measures 32.2 x
53.4 um against 92.2 x 40.3 um, and the quad 129.0 x 53.4 um.

DRC (KLayout and Magic) and LVS are clean for the slice and the quad
(``signoff run signoff/kr_sense_slice.toml --only drc,lvs``). The wire
capacitance below is the sum of the C elements on each net of the
extracted slice (``signoff extract signoff/kr_sense_slice.toml
kr_sense_slice``). The earlier drawing was extracted again with its own
amplifier netlist in a scratch copy of the committed tree.

==========  ============  ============
net         earlier       dense
==========  ============  ============
SAE         24.5 fF       7.3 fF
saeb        25.7          10.9
sae2        10.7          4.3
sae3b       11.0          4.2
saed        35.0          10.2
cut_off     29.7          7.4
cut_on      17.2          4.1
inj_off     26.4          9.6
inj_on      16.7          6.2
cutb        19.5          7.8
outp, outn  15.6, 15.5    9.4, 9.3
dp, dn      12.6, 12.8    8.2, 8.3
tail        10.5          6.8
sn, rn                    9.1, 4.5
q, qb       16.0, 18.0    5.0, 6.6
DOUT        4.9           2.9
INP, INN    18.3, 18.5    14.2, 14.4
DL, DLB     9.0, 8.8      5.9, 5.7
all nets    590           285
==========  ============  ============

The benches below ran on the dense slice at tt unless a corner is named,
with the other blocks on their schematics. The earlier figures are from
the README's results for the committed drawing with the NAND latch.

==================================  ==========  ==========
figure                              earlier     dense
==================================  ==========  ==========
CLK to DOUT                         4.03 ns     3.56 ns
CLK to DOUT, ss_cold                6.18 ns     5.47 ns
dv BL at SAE, worst read            289 mV      330 mV
dv BL at SAE, worst read, ss_cold   254 mV      288 mV
read energy                         6.46 pJ     4.75 pJ
of which sense supply               4.18        2.65
of which periphery                  1.40        1.18
of which logic                      0.47        0.43
of which array                      0.40        0.40
observe_tracking, worst of 3        0.14 mV     0.21 mV
observe_disturbance, worst of 3     0.25 mV     0.09 mV
offset sigma                        5.50 mV     7.30 mV
offset mean                         -6.0 mV     +0.71 mV
offset with no mismatch             -5.2 mV     +0.66 mV
==================================  ==========  ==========

The macro figures are from ``signoff sim signoff/kilrow.toml macro
--corner tt`` (out folder ``build/runs/dense/macro_tt``) and ``--corner
ss_cold`` (``macro_ss_cold``), the observe rows from ``signoff sim
signoff/kilrow.toml observe --corner tt`` (``observe_tt``, 3 samples, no
wrong bit and a clear chain). The offset sigma and mean are over 20
samples (``signoff sim signoff/kilrow.toml offset --corner tt --samples
20``, ``offset_tt20``) against 40 before, with every repeat read in
agreement (repeat_misses 0 in each sample), and the offset with no
mismatch is from ``--samples 0`` (``offset_nominal``). A copy of the
macro deck with the slice's nodes saved (``build/runs/dense/wave``) shows,
in the read at 60 ns, SAE at half swing at 62.14 ns, cut_off at 62.44 ns
and saed at 62.56 ns, so the cut gates open before the tail turns on,
and DOUT at 63.52 ns.

The layout fault (``tests/faults/sense_driver_on_q.patch``, the DOUT
driver's gates on q) follows the new script. On a patched copy of the
tree, ``signoff sim signoff/kilrow.toml observe --corner tt --samples 0``
gave 3 wrong bits in observe_function (``fault_observe_tt``), and the
patched slice fails LVS in ``signoff extract``.

- The first tiered drawing shorted rn to VSS. Cause: the NOR latch, the
  first block placed to the right of a mirrored group, started at the
  diffusion edge of the flipped rn inverter. Fix: a device gap ahead of
  the latch.
- KLayout flagged nsdm.1 and psdm.1 at the shared rails, because the two
  rows' implants were a ring width (290 nm) apart. Fix: each row's implant
  meets the ring's implant frame, which reaches 125 nm past both edges of
  the ring, so the neighbour's frame ends where the row's implant starts.
- The tap rings broke nsd.5a and psd.5a (the implant's 125 nm enclosure of
  diffusion or tap): each ring's implant frame stopped at the ring's inner
  edge, where the opposite implant began. Neither DRC that ``signoff
  run`` makes reports it: the kit's KLayout deck checks the two implants
  merged, and Magic's rule of that name is another one. Fix: the frame
  reaches 125 nm inside the ring, in the row rings and in the pockets'
  p-tap rings, and the implant inside starts there.
- The rail straps' via2 pads failed via2.5 (m2 enclosure of 85 nm on two
  opposite edges). Fix: the same 370 x 280 nm met2 pad as the links.
- In the first channel order saed lay next to INP with no shield, so its
  rising edge reached INP alone. Fix: a shield after the nets that are
  their own mirror image (saed, tail) and before the first pair.
- The offset spread is wider on the dense slice: 7.30 mV over 20 samples
  (7.79 mV over the first 10, ``offset_tt``), against 5.50 mV over 40
  samples on the earlier drawing. The extracted netlists order their
  devices differently, so the two sets are different mismatch draws. The
  systematic part fell from -5.2 to +0.66 mV. The cause of the wider
  spread is not found. A shorter integration phase, now that dp, dn, outp
  and outn carry less wire, would give the latch and reset devices a
  larger share, and that was not checked. The row stays met against
  12 mV.
- ``make offset-300`` on the dense slice gave 6.35 mV sigma and a mean of
  +0.16 mV over 300 samples, with no repeat read in disagreement, in 33
  minutes of wall time with four jobs (128 CPU minutes). Part of the rise
  over the schematic is the kit's mismatch model, whose threshold spread
  grows at narrow width. In a DC operating point of 300 instances each,
  the drain current of one 6 x 0.36 um device spread by 3.52 %, of two
  3 um fingers by 3.79 % and of four 1.5 um fingers by 4.16 %. The
  schematic slice with its devices split as drawn (input pair in four
  fingers, cut and inject PMOS in two, tail in two) gave 5.62 mV sigma
  over 40 samples, against 5.21 mV unsplit with the same seeds (scratch
  copies of the configuration, ``signoff sim ... offset --corner tt
  --samples 40``). The rest, up to 6.35 mV, comes with the extracted
  wiring. Two 3 um fingers a device would recover part of the first share.
  The figure is under the 8 mV design target, so the drawing stays.
- ``make crossings`` on the dense slice (3.9 minutes of wall time with six
  jobs) gave no error at any of the 20 crossings, 200 to 520 mV at INP
  and at most 5.59 ns from CLK to DOUT (ss at 1.62 V and -40 C). The
  weakest case is fs at 1.62 V and 125 C, at 200 mV, and the sf case at
  1.62 V and -40 C gives 423 mV. The macro bench at ff_hot, fs_cold and
  sf_cold (``signoff sim signoff/kilrow.toml macro --corner
  ff_hot,fs_cold,sf_cold -j 3``) read every bit right, with 226 to 459 mV
  at SAE on the bitlines and at most 4.33 ns of access time.
- Still above the 8 fF aim: saeb (10.9 fF), saed (10.2), outp and outn
  (9.4), sn (9.1) and dp and dn (8.2 and 8.3). saeb climbs from the SAE
  buffer in the amplifier tier to the gate control in the next. sn runs
  from its inverter at the left of the amplifier to the NOR latch at its
  right end, past the shielded pairs. The read energy stays above its
  2.5 pJ limit. The same bench on the schematic slice gave 3.03 pJ
  before the output stage changed (notes on energy above).

Offset bench of the drawn slice
-------------------------------

- The analog configuration (``signoff/kr_sense_slice.toml``) ran the read
  path's offset bench, which also holds the bit cells, precharge, mux,
  write driver and timing block. None of those is drawn, so signoff held
  offset_sigma to their schematics and kept it open, although the slice
  itself was extracted. Fix: the configuration gets a bench of its own,
  ``bench/offset_slice.sp``, with the four drawn slices alone. The column
  is replaced by its load at the data line, 21 fF on each line (AC
  impedance of the offset bench's column at tt, sixteen cells, precharge
  off and mux on, in a scratch deck), and SAE comes from the bench clock
  through a kit buf_4, 3 ns after CLK rises and falling with it. The search
  itself moved to ``bench/offset_search.inc``, which both benches include,
  and the read path's offset bench gave the same offsets as in its last CI
  run after the move (samples 1 and 2, 10.46 and 0.34 mV, ``signoff sim
  signoff/kilrow.toml offset --corner tt --samples 2``).
- The slice's own bench gave 5.73 mV sigma over 40 samples at tt with no
  repeat read in disagreement (``signoff sim signoff/kr_sense_slice.toml
  offset --corner tt -j 2``, about 13 s of CPU a sample). The search
  waveforms of sample 1 were plotted (DL, INP, SAE and DOUT), and the bench
  settles each level on the data line and at INP before SAE.

Datasheet
---------

- The first rerun of the buffer deck for its waveforms wrote no loop-gain
  file. Cause: signoff writes its run.sp with the deck's indents removed,
  so a line matched with its indent was not found and the wave line was
  left out without an error. Fix: tools/datasheet_plots.py matches each
  anchor line with any indent and fails when one is missing, and every
  rerun must print the same figures as the signoff run it copies.
- ``spec/values.csv`` of a models configuration names every figure
  schematic, because the benches also hold blocks that are not drawn. The
  datasheet's netlist column is taken from each bench's ``cells.spice`` in
  the run (the extracted slice is marked there), so the rows of benches
  that hold the slice read extracted.
- The buffer rerun at tt (``signoff sim signoff/kilrow.toml buffer
  --corner tt --out build/datasheet/buffer_tt``) shows TEST_OUT slewing
  at about 7.5 V/us on the rising step from 0.3 V to VDD and overshooting
  VDD by 0.19 V at 6.23 us before it settles to 1 mV at 0.31 us. The
  falling step does not overshoot. The settling row holds, and the
  overshoot is given in the datasheet.
- The test-point map's CUT and INJ rows were checked in a scratch deck
  (build/runs/sheet/tp: one extracted slice with its precharge, the bus
  and the buffer, gate enables at DC, tt). DL0 stayed at 1.800 V and
  TEST_OUT read 1.0755 V in the CUT row, and INP0 followed TEST_IN_P to
  1.100 V with TEST_OUT at 0.386 V in the INJ row. With CUT0 clear in the CUT row, DL0 fell to
  1.33 V, so the row tells a cut gate that conducts.
- A run name given to ``make datasheet`` as ``SIGNOFF_RUN_NAME='`.ci/run`
  of 5c25eb7'`` was pasted into the recipe inside double quotes, so the
  shell ran ``.ci/run`` to substitute it. Fix: the name reaches the script
  through the environment (``"$$SIGNOFF_RUN_NAME"`` in the recipe), which
  the shell does not evaluate again.
- The committed tables and plots come from the clone of ``.ci/run`` of
  032b033, after that run: ``make model-curve JOBS=5`` and ``make datasheet
  SIGNOFF_RUN=build/signoff SIGNOFF_RUN_NAME='.ci/run of 032b033'``. The
  error-rate plot first drew every point below 1e-40 on a floor, which hid
  the whole curve, since every corner lies below 1e-300 at the designed SAE
  delay. The floor is now 1e-1500.

Logic through the flow
----------------------

The logic (input registers, column select and test chain, top kr_logic)
goes through the stock OpenROAD flow for sky130hd by
``flow/kr_logic_flow.py``. It is the ``flow`` bench of
``signoff/kilrow.toml``, and ``make logic`` runs it with ``--work
build/flow --netlist build/flow/kr_logic.v``. Every bench that includes
``build/logic/kr_logic.spice`` then simulates the routed netlist, with the
flow's clock tree and repairs, and with each routed net's total capacitance
from the flow's SPEF lumped to VSS. Tap and fill cells hold no devices in
the kit's SPICE library and are left out. The flow placed no decap and no
antenna diode, and the script fails if it does, because the routed Verilog
leaves physical-only cells out. The offset procedure still takes the
synthesised kr_test_chain alone (``build/logic/kr_test_chain.spice``).

The flow's settings that matter:

- Corners slow and fast are the kit's ss_n40C_1v60 and ff_100C_1v95
  views, the nearest to ss_cold (1.62 V, -40 C) and ff_hot (1.98 V,
  125 C). The slow view is 20 mV below ss_cold, so it errs slow. The
  flow repairs hold with a 0.1 ns margin.
- CLK is timed at 16 ns, a 20 % margin on the 20 ns cycle of the macro
  bench, and TCLK at 20 ns. Every path carries a 5 % derate (-early 0.95,
  -late 1.05). A, WE and DIN change at CLK falling and TSI and TEST_EN at
  TCLK falling, as the benches drive them.
- The line drivers (buf_2) and the gate window's driver (nor2b_4) of
  ``logic/cell_map.v`` stay. Their behavioural modules are read as black
  boxes, defined by the cell map in the synthesis hook, kept through
  flattening and marked dont_touch before floorplanning. The routed
  netlist holds the fifteen buf_2, and the nor2b_4 drives the 24 gate
  enables and PARK directly, as in the synthesised netlist.
- CLK gets no clock tree, and no port gets a flow buffer (below).

Row address budget (design review, S3). WL_EN must rise at least 30 %
later than the last decoder input settles. The decoder bench on the
synthesised logic (``make decoder``, logs in build/decoder) gives:

=========  ==============  =====================  ================
corner     CLK to WL_EN    RA to last predecoder  RA due after CLK
=========  ==============  =====================  ================
ss_cold    1.39 ns         0.31 ns                0.76 ns
ff_hot     0.72 ns         0.15 ns                0.40 ns
=========  ==============  =====================  ================

The kit's Liberty is slower than its transistor models. The synthesised
register and line driver give RA 0.535 ns after CLK in that bench at
ss_cold, and 0.915 ns in the slow Liberty before derating, so the SDC asks
for RA[5:2] within 0.76 x 0.915/0.535 = 1.30 ns, and for CSEL, RWE, RDIN
and RA[1:0] (which reach the macro only through CSEL) within the WL_EN
time with the same margin, 1.39/1.3 x 0.915/0.535 = 1.83 ns. One SDC holds
one budget, so the fast corner is not held by the flow. The fast budget
scales to 0.51 ns, 39 % of the slow one, while the logic's fast delay is
about 30 % of its slow delay, so the slow budget binds. On the routed
netlist RA comes 1.21 ns after CLK at the slow corner and 0.36 ns at the
fast one (derated, routed parasitics), against 1.30 and 0.51 ns, and the
decoder bench checks both corners on transistors.

Attempts, each a flow run (``make -C $FLOW_HOME
DESIGN_CONFIG=$PWD/flow/config.mk KR_ROOT=$PWD NUM_CORES=2
WORK_HOME=build/runs/flow/scratchN``, N from 1 to 4):

- The cell map was not applied. Cause: slang names each instance's module
  apart (``kr_line_driver$kr_logic.line[0].driver``), so reading the map
  over them replaced nothing, and the kit cells are whiteboxes that
  flattening dissolves. Fix: the two modules are black boxes in slang, the
  map defines them, and the two kit cells keep their hierarchy.
- The tree builder stopped with ODB-0370 on the gate driver. Cause: TCLK
  reaches the 24 gate enables through it, so the tree builder rewires its
  input, which dont_touch forbids. Fix: it is released before the tree and
  kept again after it.
- Worst setup slack -1.77 ns at the slow corner on a gate enable (next
  item), and -1.47 ns on CSEL. Cause: CLK's tree (two clkbuf_16, 0.58 ns)
  and a port buffer behind each line driver put CSEL at 2.23 ns. The flow
  also put about 3 ns of delay cells on TEST_EN for a removal check
  against a 0 ns input delay. Fix: CLK has no tree,
  because kr_timing takes CLK straight from the pin and the eleven
  registers sit in a block 64 um across. The line drivers serve as the
  port buffers, and TEST_EN and TSI arrive at TCLK falling.
- Worst setup slack -2.46 ns, then -1.39 ns. Causes: a buf_4 that
  synthesis inserts between each line driver and its port (SYNTH_INSBUF),
  an output delay that asked the gate enables, which open on TCLK falling,
  to settle by that same edge, and TEST_EN timed to the gate enables,
  although it is raised once before the chain shifts. Fix: no inserted
  buffers, the chain's outputs get one TCLK cycle, and TEST_EN has a false
  path to the outputs while its recovery to the chain stays timed. The
  first SDC also held RA to the 0.76 ns of the transistor benches, which
  the slow Liberty misses even on the synthesised path (0.96 ns derated),
  so the budget is now scaled as above.
- The run in scratch4 closed.

``python3 flow/kr_logic_flow.py --work build/flow --netlist
build/flow/kr_logic.v`` gave the same netlist as scratch4, and:

=======================  ========  ========
figure                   slow      fast
=======================  ========  ========
setup slack, derated     0.093 ns  0.941 ns
hold slack, derated      0.732 ns  0.231 ns
=======================  ========  ========

It left no DRC marker, open net or antenna violation, placed 139
instances (91 logic cells and 48 taps), and took 72 s of CPU (user and
system of the flow's children, 60 s of wall time on two threads). The
worst setup path runs from the RA[4] register through its line driver
to the port. The kit's ff view at 1.95 V and -40 C is faster still for
hold, and the same report with it in place of the fast view gave 0.218 ns
of hold slack (report_corners.tcl run again on build/flow with that view).

The routed netlist in the benches, run from a copy of the project with
``build/logic/kr_logic.spice`` made from that netlist (``signoff sim
signoff/kilrow.toml decoder --corner ss_cold`` and ``ff_hot``, and
``macro`` at both, out folders build/runs/flow/decoder_ss_spef,
decoder_ff_spef, macro_ss and macro_ff):

=================================  ===========  ===========
figure                             synthesised  routed
=================================  ===========  ===========
decoder margin, ss_cold            69.8 %       70.2 %
decoder margin, ff_hot             80.3 %       85.2 %
first RA edge after CLK, ss_cold   0.53 ns      0.52 ns
macro errors, ss_cold and ff_hot   0, 0         0, 0
access time, ss_cold               5.47 ns      5.40 ns
access time, ff_hot                2.72 ns      2.67 ns
dv BL at SAE, ss_cold              288 mV       291 mV
dv BL at SAE, ff_hot               320 mV       310 mV
=================================  ===========  ===========

The synthesised decoder figures are from the logs in build/decoder, and
its macro figures from the README's CI run, so other blocks may have
changed between the two columns. The RA path is the same cells in both
(CLK pin, dfxtp_1, buf_2), which is why the margin hardly moves. Without
the wire capacitance the routed netlist gave exactly the synthesised
margins (build/runs/flow/decoder_ss and decoder_ff). The ss_cold decoder
waveforms (build/runs/flow/decoder_ss.png) show RA, CSEL and RWE settled
and the predecoder outputs switched about 0.5 ns before WL_EN rises.

The test chain comes out of the flow with a TCLK tree of three clkbuf_16
stages to its 24 registers and two to the gate driver's input, so the
gate driver sees TCLK rise a stage before the registers do and the window
shuts ahead of the chain, as in the synthesised netlist. The observe bench on the
routed netlist (``signoff sim signoff/kilrow.toml observe --corner tt``,
build/runs/flow/observe_tt) met its four rows: 0.14 to 0.19 mV tracking
error, 0.07 to 0.09 mV disturbance, and no DOUT or TSO error.

The standby bench at tt gave 41.4 nA with the routed logic (README: 41.0
nA synthesised), and the leakage bench at ff_hot a ratio of 36.1
(build/runs/flow/standby_tt and leakage_ff).

The ``flow`` bench itself (``signoff sim signoff/kilrow.toml flow``,
build/runs/flow/bench_flow and bench_flow2) printed the figures above and
met flow_setup_slack, flow_hold_slack and flow_violations, in 72 and 90 s
of CPU with its corner report. ``make logic`` in a clean copy of the project
gave the same routed netlist and SPICE file again.

The logic's planted fault (``tests/faults/input_regs_falling_edge.patch``)
clocks the input registers on CLK falling. Applied to a copy of the
project (build/runs/flow/faultcopy), the logic bench reported 8297
failures in 8380 checks, so logic_bench catches it. The unpatched bench
gave 0 failures and 0 unknown outputs after reset.

Read-error model
----------------

The model (``kilrow/model.py``) predicts the bitline differential and the
probability of a wrong bit from parameters that its bench
(``kilrow/model_bench.py``, bench ``model``) simulates at the same corner in
the same run. Nothing is typed in or read from another bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
   * - read current and leakage
     - kr_bitcell at DC: wordline high or low, both lines at VDD, at the
       corner's temperature; the read current is also swept against the
       wordline voltage
   * - node capacitance
     - the read-state column (array, precharge, mux, data line precharge,
       write driver, extracted slice) by AC admittance at 1 MHz on every
       discharging and leaking line
   * - wordline and SAE timing
     - kr_timing and kr_row_decoder with the array on the wordlines and four
       slices on SAE and PCH_B, one read of row 15
   * - offset spread
     - 8 mismatch samples of the extracted slice (fixed seed 7), each
       bisected at its data lines in one transient, 9 halvings from 16 mV
       at VDD less 50 mV
   * - noise estimate
     - ``.noise`` on the nominal slice held in its integration phase, and a
       mission-mode decision on 10 mV for the integration time
   * - transistor reference
     - the whole read path: timing block, decoder, array, precharge, mux,
       write drivers and four extracted slices, row 15 of columns 3, 7, 11
       and 15 read at once, with the fifteen other cells of each column
       holding the opposite value

The differential is dv = Q_read / C - 15 I_leak t_leak / C. Q_read is the
cell current at the wordline's voltage, integrated over the wordline
waveform of the timing deck. The wordline of this design closes before SAE,
so the read charge ends with the wordline, while leakage runs from PCH_B
rising through VDD/2 to SAE rising through VDD/2. The transistor figure is
the macro bench's: BL less BLB at SAE rising through VDD/2, signed by the
data, the smaller of the two columns of each data value. The agreement
figure is the worse of the two data values.

The offset is the threshold of DL - DLB above which DOUT is 1. A wrong bit
needs offset and noise together beyond the differential in the opposite
direction, so p = max(Q((dv0 + mu)/sigma), Q((dv1 - mu)/sigma)) with
sigma the root sum of squares of offset spread and noise. The tail is kept
in log10 (a continued fraction of the Mills ratio above x = 8), because
every corner lies far below the smallest double. ``read_error_rate`` is
printed as decimal text from its log10, and ``read_error_rate_log10`` beside
it.

The noise is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. SAE is held high with the cut and
inject gates both on, and the latch outputs are held at VDD through current
probes, so the latch cannot regenerate while the input pair integrates. The
differential probe current is the output. Its density is weighted by
sinc^2(pi f t_int), the response of an integrator over t_int, and referred
to the input by the flat-band transconductance G. t_int runs from the
slice's delayed SAE at VDD/2 to the first latch output at 0.75 VDD in a
mission-mode decision. The band is 1 kHz to 100 GHz: flicker noise
dominates below about 1 MHz, and slower drift is left to the offset. G is
50 uS at tt against a branch current of 153 uA, well below what the input
pair would give in saturation, so the estimate errs high.

``make model-curve`` runs the bench at the five corners and collects
error rate against SAE delay (0.3 to 2 times the designed delay, wordline
pulse and leakage window scaled together) into
build/model-curve/error_rate_vs_sae.csv. The read charge scales linearly
with the delay, so the long end overstates the swing (1068 mV at sf_cold
and twice the delay, above what the cell can pull a 1.98 V line down), and
only the short end, where the errors are, is meant for margins. At 0.3
times the delay the worst corner is ff_hot with 7.9e-28 per read
(``make model-curve JOBS=2``, 153 to 170 s of CPU a corner).

Results of ``signoff sim signoff/kilrow.toml model --corner
tt,ss_cold,ff_hot,fs_cold,sf_cold -j 2 --out build/runs/model/corners4``
(slice extracted, the other blocks on their schematics). The differential
is the worse data value, the noise is the estimate above, and the CPU time
is the whole command at that corner.

.. list-table::
   :header-rows: 1

   * - corner
     - I_read, uA
     - I_leak, nA
     - C, fF
     - WL pulse, ns
     - dv model, mV
     - dv transistors, mV
     - error, %
     - offset sigma, mV
     - noise estimate, mV
     - log10 error rate
     - CPU, s
   * - tt
     - 47.7
     - 0.0029
     - 55.95
     - 0.439
     - 343.3
     - 329.0
     - 4.3
     - 5.15
     - 4.1
     - -580.3
     - 121
   * - ss_cold
     - 26.4
     - 0.0016
     - 56.58
     - 0.717
     - 307.1
     - 297.2
     - 3.3
     - 3.53
     - 2.6
     - -1042.4
     - 131
   * - ff_hot
     - 61.0
     - 1.58
     - 56.74
     - 0.342
     - 340.0
     - 318.9
     - 7.4
     - 6.43
     - 6.2
     - -307.3
     - 139
   * - fs_cold
     - 24.3
     - 0.0016
     - 55.97
     - 0.630
     - 250.4
     - 241.7
     - 3.6
     - 4.07
     - 2.6
     - -571.9
     - 122
   * - sf_cold
     - 91.3
     - 0.0044
     - 55.36
     - 0.350
     - 534.0
     - 512.6
     - 4.2
     - 5.12
     - 4.6
     - -1302.6
     - 161

- The agreement row holds at every corner, worst at ff_hot (7.4 %). The
  worst error rate is at ff_hot, 4.87e-308 per read, so the stretch row
  holds by about 300 decades. signoff reads every rate below the smallest
  double as 0, so its table shows 0 for the other four corners; the
  bench's own text and ``read_error_rate_log10`` carry the value.
- The offset sigma at tt, 5.15 mV from 8 samples, is below the offset
  bench's 6.05 mV from 40 samples and 6.35 mV from 300, inside the roughly
  25 % spread of a sigma from 8 samples. The mean of the 8 samples,
  +3.5 mV, is about two standard errors above the 300-sample mean of
  +0.16 mV. The seed is fixed, so every corner draws the same 8 slices
  and their means are not independent. The model counts the mean against
  the worse data value.
- The transistor reference reads row 15 once after the operating point.
  The macro bench takes the worst of every read of its pattern and gives
  less at fs_cold (226 mV) and sf_cold (459 mV) in the README's results,
  so the reference here is not the worst read of the chip.

- The first model took the read charge as I_read t_read, with the
  wordline's edges as steps at VDD/2, and gave 374.35 mV against
  329.02 mV on transistors at tt, 13.8 % (``signoff sim
  signoff/kilrow.toml model --corner tt --out build/runs/model/tt2``).
  Cause: the pass gate conducts only once the wordline is a threshold
  above the storage node, which sits near 0.26 V in a read, and its
  current grows with the overdrive, so the edges count less than a step
  at VDD/2 gives them. Fix: Q_read from the cell's current swept against
  the wordline and the timing deck's wordline waveform. The same run then
  gave 343.26 mV, 4.3 % (``build/runs/model/tt3``), with an effective time
  of 0.403 ns against a 0.439 ns pulse.
- The model stays 3 to 7 % above the transistors at every corner. The
  waveforms show the likely cause: the discharging bitline falls ahead of
  the data line and INP behind the mux and cut gate (to 1.34 V at tt when
  the wordline closes, then 1.47 V after charge sharing), so the cell sees
  less drain voltage than the shared node suggests, and the model takes its
  current at VDD. It is not modelled yet.
- The first offset deck held 16 slices, ran at a 2 ps step and read DOUT
  2.5 ns into each transient. Every sample read 0 and ended at +63.98 mV,
  after 518 s of CPU (``build/runs/model/tt1``). Cause: DOUT rises about
  1.9 ns after SAE with 10 mV at the input, after the read. The mismatch
  expressions of the kit also take about 2 s a slice to expand (33.6 s of
  the 41 s operating point of 16 slices). Fix: 8 slices, a 10 ps step and
  decisions read after SAE falls.
- A new operating point for every halving needed dynamic gmin stepping,
  and at sf_cold it failed once before true gmin stepping converged, which
  stops the session (``--out build/runs/model/corners1`` and
  ``corners2``). Node sets on the latches did not help. Fix: all halvings
  in one transient, with SAE a pulse source.
- With a 5 ns period the amplifier had 1.9 ns of reset, and outp takes
  about 2 ns to return to VDD through the delayed SAE and the 1 x 0.5 um
  reset PMOS. One slice then read 0 at both +10 and -10 mV (scratch copy
  of the offset deck at tt, build/runs/model/dbg_cont), and the decisions
  of every sample stuck from the third halving on. Fix: a 6.5 ns period
  with 2.4 ns of SAE. An 8 ns period gave offsets within 0.4 mV of a fresh
  operating point for every halving (``build/runs/model/cont2``).
- DOUT read 0.4 ns after SAE fell was still between the rails on a sample
  whose threshold lay near zero (tt and fs_cold, ``build/runs/model/corners3``).
  Fix: DOUT is read 1.5 ns after SAE falls, and a read still between the
  rails (input inside the metastable window) counts as unresolved and is
  printed, since either direction is right within the step.
- The first noise estimate used the amplifier's metastable operating point
  with the outputs free. The operating point latched (outp 0 V, outn
  1.8 V), and with node sets it found the metastable point at 0.70 V but
  gave 1.6 mV/sqrt(Hz) at 1 kHz, because the input pair sits in triode
  there and its gain is low. With the outputs held at 0.75 VDD the gain
  was 10.6 uS and the estimate 18.2 mV (``build/runs/model/tt3``), and
  referring each frequency by its own gain counted output noise above the
  amplifier's bandwidth. Fix: the outputs held at VDD, the start of
  integration, and the flat-band gain for every frequency, which gave
  4.1 mV at tt.
- The planted cell fault first tried was the pull-downs typed at the pass
  width. The kit's SRAM devices have one bin each (0.21 um for
  special_nfet_latch), so ngspice stops with no valid model, which tests
  nothing. Pull-downs copied from the access lines (special_nfet_pass at
  0.14 um) left 118 mV of read margin at sf_cold (``signoff sim
  signoff/kilrow.toml cell`` on a patched copy, build/runs/model/fault_cell3),
  and access devices copied from the pull-downs 167 mV (fault_cell5), both
  above the 100 mV limit. The planted fault is a gate slip instead: the
  left pull-down's gate on its own drain
  (tests/faults/bitcell_pulldown_gate_on_drain.patch). The cell bench's
  measures then find no trip or flip point in any of its 25 runs, so
  cell_read_margin and cell_write_margin are not measured and fail
  (fault_cell6). The model bench on the same copy at tt
  gave 4.9 uA of read current against 47.7 uA, 36.4 mV modelled against
  18.2 mV on transistors, so model_agreement fails at 99.8 %, and
  6.53e-7 per read (``build/runs/model/fault_model_tt``, run before the
  offset search moved into one transient).
- For CI on two cores the model bench's decks were cut to about half the
  CPU a corner, 156.0 to 80.1 s at tt and 158.9 to 83.9 s at ss_cold
  (``signoff sim signoff/kilrow.toml model``, ``build/runs/h3/base_tt``
  and ``base_ss`` before, ``final2_tt`` and ``final2_ss`` after). The
  offset search takes KLU and truncation-error step control (trtol 0.2,
  at most 50 ps) in place of a fixed 10 ps step, 2,097 time points in
  place of 5,830. Its offsets then match fixed 5 ps and 2.5 ps steps,
  where the 10 ps step had left one sample 0.125 mV away at tt (10.562
  against 10.437 mV) and one 0.5 mV away at fs_cold. The timing and
  column decks keep their 10 ps step, with CLK rising at 0.5 ns in place of
  2 ns and the timing deck ending at 5.5 ns, and their figures are
  unchanged. The other decks keep the default solver, because KLU sent
  their operating points into gmin stepping at some corners and does not
  run .noise. At tt the offset sigma went from 5.149 to 5.124 mV and the
  log10 error rate from -580.3 to -583.7. At ss_cold only the last digit
  of the log10 rate moved. Rejected: trtol 1 with a 50 ps limit, a fixed
  20 ps step and a 100 ps limit, which moved offsets by 0.125 to 0.9 mV.
- Open: at ss_cold every slice of the offset search reads 0 at its first
  decision with 0 mV at its input, and every slice whose offset lies below
  0.0625 mV ends at exactly +0.062 mV (samples 0, 3, 4 and 6 at ss_cold,
  3, 4 and 6 at fs_cold, in the runs above). The cold corners' offset
  sigma is then likely too low. The first SAE pulse at 1 ns may come
  before the slices have settled. This was read from the session logs and
  is not yet tested.
- Open: the read charge is integrated from t = 0, so it counts the cell's
  current before CLK rises. It moved q_read by 0.002 fC at ff_hot when CLK
  moved to 0.5 ns, and nothing at tt or ss_cold at the printed precision.
