Test port benches
=================

Design
------

The test port is exercised on the whole macro (kr_macro with the
synthesised logic on kit cells), driven as a production tester would drive
it. Two testbenches cover it. bench/observe.sp observes a floating data
line through its source follower, the bus and the test buffer after a
read. bench/leakage.sp measures a column's current at TEST_IN through the
inject gates after a read, for a good column and for a leaky one.

Both benches drive every pin from the bench supply through kit buffers
(sky130_fd_sc_hd__buf_2, buf_4 on CLK) with 100 ps source edges. The
tester's side is modelled as follows:

- TEST_IN_P and TEST_IN_N at VDD less 50 mV through 50 Ohm and 2 pF;
- IBIAS as a 10 uA source with 100 MOhm in parallel, ramped up with
  TEST_EN;
- TEST_OUT into 5 pF and 1 MOhm;
- DOUT and TSO into a buf_2 input and 10 fF.

The background of the critical columns is set by .ic as in the macro
bench. The four core supply pins are tied to one source.

The chain order is TSI, OBS[0..15], CUT[0..3], INJ[0..3], TSO, and a
token placed with one TSI pulse moves by one bit on every TCLK rising
edge. Every gate enable is off while TCLK is high.

Observation sequence
--------------------

The clock period is 20 ns and the inputs switch at CLK falling. TCLK
pulses are 10 ns high on a 20 ns pitch.

1. TEST_EN is held low for 20 ns, then raised. 24 zeros are shifted, and
   TSO must stay low throughout.
2. One more pulse with TSI high places the token on OBS[0]. With CLK low,
   DL[0] is precharged. After 2 us the calibration is taken as
   cal = V(TEST_OUT) - V(DL0).
3. The word 1001 (DIN[3:0]) is written to row 15 at column address 3, with
   row 15 of the critical columns starting from the opposite data, and is
   read in the next cycle. CLK stays high after the read, so the data lines
   float at their read levels.
4. Four pulses step the token through DLB[0], INP[0] and INN[0] to DL[1],
   and the bench waits 2 us.
5. A fifth pulse moves the token to DLB[1], which closes the DL[1] gate.

The bench prints:

- ``err_mv``, the magnitude of TEST_OUT less cal less DL1, all taken 1 ns
  before the closing pulse;
- ``dl_step_mv``, the magnitude of the change in DL1 from 1 ns before the
  closing pulse to 40 ns after it;
- ``errors``, the DOUT bits of slices 0, 2 and 3 that are wrong at any time
  from 15 ns after the read to the end of the run;
- ``read_errors`` (all four bits, 15 ns after the read) and ``tso_errors``
  (TSO high during the clear);
- ``droop_mv``, DL1 before its gate opens less DL1 before it closes, and
  ``dl_open_mv``, the part of it in the first 50 ns after the gate opens;
- ``follower_err_mv`` and ``buffer_err_mv``, which split ``err_mv`` (with
  sign) into the change in the follower shift from DL0 to DL1 and the
  change in TEST_OUT less BUS;
- ``dv_sae_mv`` (DLB1 less DL1 at SAE), ``kick_mv`` (the fall of DL1 from
  SAE to 13 ns later), ``cal_mv``, ``dl1_v``, ``dl1_read_v``,
  ``dlb1_read_v`` and ``test_out_v``.

Leakage sequence
----------------

1. TEST_EN is held low for 20 ns, then raised. Sixteen pulses, the first
   with TSI high, park the token on OBS[15], where it only turns on a
   follower.
2. Row 15 at column address 3 is read, and CLK stays high. Every cell of
   column 15 holds 0 on its BL side.
3. Eight more pulses take the token through CUT[0..3] and INJ[0..2] to
   INJ[3]. CUT[3] is clear, so slice 3's cut gates conduct and TEST_IN_P
   and TEST_IN_N drive DL3 and DLB3, and through the mux BL15 and BLB15.
4. The currents from the TEST_IN_P and TEST_IN_N sources are averaged from
   1.8 to 2.0 us after the token arrives, and again 800 ns earlier as a
   settling check.

The run is made twice in one deck. The leaky column is a bench defect
model, not part of the design: a kit nfet_01v8 (0.42 x 1 um) from BL15 to
VSS, whose gate is at 0 V for the good column and at 0.7 V for the leaky
one. A DC sweep at ff_hot with 1.93 V on the drain gave 27 pA at 0 V and
1.95 uA at 0.7 V. Before the figures are printed, the bench checks that
TSO and INJ[3] are high and that CUT[3] and INJ[2] are low.

The bench prints ``i_good_na`` and ``i_leaky_na`` (the sum of both pins),
``ratio`` (leaky over good), each pin's share, and the early-window
currents.

Results
-------

The figures in this section are from runs made before the follower
sources were parked at VDD while off. ``.ci/run`` of the commit that
added the parking gives 14.2 mV for the tracking error and 24.5 mV for
the step of DL1, with the other figures of the observe bench unchanged
in kind (no DOUT or TSO error) and a leakage ratio of 28.4.

Both benches are schematic runs of the first cut. The commands were:

- ``signoff sim build/wip/observe.toml observe --corner tt``
  (about 6 min on one core), and the same with ``--corner ff_hot`` as an
  extra case;
- ``signoff sim build/wip/observe.toml leakage --corner ff_hot``
  (about 8 min on one core for both runs).

build/wip/observe.toml is signoff/kilrow.toml with only the two benches
in its bench list.

.. list-table:: Observation bench
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
     - aim
   * - err_mv
     - 14.28 mV
     - 5.98 mV
     - at most 10 mV
   * - dl_step_mv
     - 7.30 mV
     - 21.06 mV
     - at most 1 mV
   * - errors
     - 0
     - 0
     - 0
   * - read_errors
     - 0
     - 0
     -
   * - tso_errors
     - 0
     - 0
     - 0
   * - droop_mv
     - 19.18 mV
     - -370.5 mV
     -
   * - dl_open_mv
     - 18.61 mV
     - 2.86 mV
     -
   * - follower_err_mv
     - 14.24 mV
     - 7.75 mV
     -
   * - buffer_err_mv
     - 0.05 mV
     - -1.77 mV
     -
   * - cal_mv
     - -771.1 mV
     - -706.2 mV
     -
   * - dv_sae_mv
     - 356.3 mV
     - 479.6 mV
     -
   * - kick_mv
     - 392.1 mV
     - 398.7 mV
     -
   * - dl1_read_v
     - 1.055 V
     - 1.089 V
     -
   * - dlb1_read_v
     - 1.439 V
     - 1.567 V
     -
   * - dl1_v
     - 1.035 V
     - 1.492 V
     -
   * - test_out_v
     - 0.279 V
     - 0.792 V
     -

.. list-table:: Column leakage at ff_hot
   :header-rows: 1

   * - figure
     - good column
     - leaky column
   * - total current
     - 71.1 nA
     - 2015 nA
   * - from TEST_IN_P
     - 63.1 nA
     - 2007 nA
   * - from TEST_IN_N
     - 8.0 nA
     - 8.4 nA
   * - total, 800 ns earlier
     - 68.9 nA
     - 2013 nA

The ratio of leaky to good is 28.3. The good column's current still rose
by about 3 % over the last 800 ns, so it is settled well enough to tell the
two columns apart but not to better than a few nA.

Missed aims
-----------

The observation bench meets its function aims (no wrong DOUT bit in the
other slices, TSO clear) and misses both accuracy aims at tt.

- **Tracking error, 14.3 mV against 10 mV.** The buffer contributes
  0.05 mV. The rest is a change of 14.2 mV in the follower's shift between
  the calibration at DL0 = 1.80 V and the observation at DL1 = 1.035 V,
  where the bus and TEST_OUT sit at 0.279 V. A one-point calibration at
  VDD does not cover that span.
- **Disturbance when the gate closes, 7.3 mV against 1 mV.** DL1 rises by
  7.3 mV when its follower's sink is switched off, and it fell by 18.6 mV
  within 50 ns of the gate opening. Leakage accounts for only about 0.6 mV
  of the 2 us droop. The likely cause is the follower's channel charge,
  which is drawn from the floating data line when the sink turns on and
  partly returned when it turns off. No separate run has isolated it.

Most of the data line's fall comes after SAE, as the latch resolves, not
from the read. DL1 stands 356 mV below DLB1 at SAE, and then DL1 falls by
392 mV and DLB1 by 364 mV, leaving DL1 at 1.055 V. That is at the
bottom of the follower's range and places TEST_OUT just below the 0.3 V
lower end of the buffer's tracking range. Note that the two observation
errors partly cancel for the tester. TEST_OUT less cal is 1.050 V, which
is 4.9 mV below DL1 before its gate opened.

At ff_hot the floating DL1 is not held at all. It rises by 370 mV over
the 2 us wait, from 1.12 V to 1.49 V. It is pulled up, most likely by
the leakage of the off precharge devices and inject gates on its node,
although no run has isolated the source. The tracking error there (6.0 mV) meets its aim only because DL1
has risen into the follower's range, and the closing step is 21 mV. The
observation aims are set at tt, but a hot observation of a floating line
reads this drift, not the read level.

The circuits were not changed for these benches.

Not run
-------

- The observation bench at ss_cold, fs_cold and sf_cold, and the leakage
  bench at any corner other than ff_hot.
- A leakage case with no inject gate closed, which would give the pin
  current of the off inject gates alone.
