Test bus and test buffer
========================

Design
------

The analog test bus (kr_test_bus) joins the sixteen observation gates to
the buffer input. It holds an NMOS that parks BUS at VSS while PARK is high
and a 30 fF wire load, estimated from about 150 um of met2 across the four
slices at 0.2 fF/um.

The test buffer (kr_test_buffer) is a two-stage PMOS-input Miller
amplifier in unity gain on g5v0d10v5 devices from VDD5, after the
unbuffered CMOS amplifier of Wurtz, Built-In Self-Test Structure for
Mixed-Mode Circuits, section V. The amplifier itself is the subcircuit
kr_test_buffer_amp in the same file, so that the testbench can open the
loop for AC. kr_test_buffer only ties its output to the inverting input.

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - function
   * - BUS
     - 0.3 V to VDD
     - non-inverting input
   * - TEST_OUT
     - VDD5
     - output, pulled to VSS while TEST_EN is low
   * - IBIAS
     - VDD5
     - 10 uA from the tester into a diode-connected NMOS, held at VSS while TEST_EN is low
   * - TEST_EN
     - VDD
     - enable; the only input from the core
   * - VBN
     - VDD
     - follower bias for the sense slices, held at VSS while TEST_EN is low
   * - VDD5, VDD, VSS
     - supply
     - test supply, core supply, ground

Sizing
------

Sizes come from the gm/ID sweeps in char/buffer_gmid_nhv.sp,
char/buffer_gmid_phv.sp and char/buffer_gmid_nlv.sp (typical corner,
27 C). At L = 2 um the NMOS reaches gm/gds of about 750 at gm/ID 10, and
the PMOS about 200. At L = 0.5 um both fall below 45, so no device in
the signal path is shorter than 2 um.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
     - reason
   * - input pair
     - 2 x 16/2 um each side
     - 10 uA a side
     - gm/ID about 10, GBW near 7 MHz on 2 pF
   * - mirror load
     - 24/2 um
     - 10 uA
     - gm/ID about 13, low VGS for the 0.3 V input
   * - output NMOS
     - 6 x 24/2 um
     - 60 uA
     - six copies of the load, so the systematic offset stays near zero
   * - PMOS unit
     - 20/4 um
     - 10 uA
     - bias diode 1 unit, tail 2, output 6
   * - VBN source
     - 4/4 um PMOS
     - 2.2 uA
     - one fifth of the unit in W/L
   * - VBN diode
     - nfet_01v8 2/1 um
     - 2.2 uA
     - the device the slices copy
   * - Cc
     - MIM 32 x 32 um
     -  
     - about 2 pF, 10 V/us slew from the 20 uA tail
   * - Rz
     - res_high_po 1.41/18 um
     -  
     - 4.42 kOhm, zero in the left half-plane near the output pole

The input PMOS bulks sit at VDD5. The body effect raises their threshold,
which keeps them saturated with the input at 0.3 V. At sf_cold with
VDD5 = 4.5 V and the input at 1.98 V the tail still has 0.91 V across it.

Note that the g5v0d10v5 PMOS model bin for widths from 1 to 3 um adds a
drain-to-well current of several uA once the device conducts with about
4 V across it (13 uA at W = 2 um, L = 2 um, 4.7 V, typical). A first VBN
source of 2/2 um carried 10 uA into the diode instead of 2 uA for this
reason. Every conducting PMOS is now outside that bin.

Level shifter and power-down
----------------------------

A core inverter gives the complement of TEST_EN. Two 8/0.5 um
g5v0d10v5 NMOS pull down a cross-coupled pair of weak 0.42/2 um PMOS
loads, and two VDD5 inverters give EN5 and its complement. The pull-downs
see only VDD on their gates, so they are sized for fs_cold with VDD at
1.62 V against fast PMOS at VDD5 = 5.5 V.

While TEST_EN is low the shifter draws no static current. IBIAS and VBN
are held at VSS, the PMOS bias rail is pulled to VDD5 so every mirror is
off, and TEST_OUT is pulled to VSS.

A 0.42/8 um NMOS gated by TEST_EN sinks a few uA from TEST_OUT while the
buffer is enabled. With IBIAS missing, it takes TEST_OUT to VSS, so the
tester's check of a precharged data line fails plainly.

The bias has no self-biased loop. It follows IBIAS once the shifter has
switched, so start-up needs no extra circuit. VDD must come up before
VDD5, because with VDD at zero neither shifter input is driven.

Testbench
---------

bench/buffer.sp drives one observation gate from a source through
10 kOhm and holds the other fifteen off with their inputs at VDD. TEST_OUT
drives 5 pF and 1 MOhm as the tester's load. The sixteen sink gates of the
slices load VBN, and TEST_EN comes from a kit buffer.

- Tracking is a DC sweep of the source from 0.3 V to VDD in 10 mV steps.
  The figure is the worst of TEST_OUT less BUS.
- The bus capacitance comes from the susceptance of BUS at 100 kHz, from
  an AC current into it with the buffer closed. It includes the wire
  load, the sixteen gates, the park device and the buffer input. The bus
  leakage is the source current at the top of the DC sweep.
- Loop gain comes from a second copy of kr_test_buffer_amp whose loop is
  opened for AC by 1 MH and 1 F, at outputs of 0.3 V and VDD. The worse
  phase margin, A0 and crossing frequency are printed.
- One transient ramps VDD, then VDD5, from zero, raises TEST_EN at 3 us,
  steps the source from 0.3 V to VDD at 6 us and back at 10 us with 100 ps
  edges, and drops TEST_EN at 14 us. The off-state current from VDD5 is
  averaged from 16 to 17 us.
- The open-IBIAS case is an operating point with the source at VDD less
  0.7 V, which stands for the follower output of a precharged line.

A missing measure prints a message and no figure, so the run fails.

Results
-------

Each column is one run of ``signoff sim build/wip/buffer.toml buffer
--corner NAME`` on the schematic with the nominal sample. The CPU time is
the user time of that command, which includes signoff's own work. The
bus_leak_na row is from the later runs named below the table.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_cold
   * - track_err_mv
     - 0.027
     - 0.063
     - 0.054
     - 0.029
     - 0.033
   * - settle_us
     - 0.312
     - 0.287
     - 0.371
     - 0.270
     - 0.340
   * - pm_deg
     - 76.7
     - 87.4
     - 66.1
     - 88.4
     - 73.3
   * - a0_db
     - 75.1
     - 78.1
     - 69.7
     - 78.1
     - 77.5
   * - gbw_mhz
     - 7.11
     - 8.03
     - 6.43
     - 8.41
     - 9.17
   * - offset_mv
     - 0.024
     - 0.019
     - 0.042
     - 0.029
     - 0.008
   * - startup_us
     - 0.30
     - 0.34
     - 0.26
     - 0.32
     - 0.30
   * - vbn_mv
     - 666
     - 723
     - 603
     - 738
     - 673
   * - i_off_na
     - 0.99
     - 0.86
     - 9.9
     - 0.84
     - 0.84
   * - bus_leak_na
     - 0.04
     - 0.03
     - 0.65
     - 0.03
     - 0.04
   * - bus_cap_ff
     - 71.0
     - 72.7
     - 69.3
     - 70.4
     - 71.7
   * - open_bus_v
     - 1.10
     - 0.92
     - 1.28
     - 0.92
     - 1.28
   * - open_out_v
     - 0.00001
     - 0.00001
     - 0.0003
     - 0.00001
     - 0.000004
   * - CPU time of the run (s)
     - 50
     - 40
     - 65
     - 87
     - 69

The bus capacitance is about 71 fF against the 200 fF budget. The
tracking error is below 0.1 mV at every corner, so the bench entry
needs ``as_printed = ["track_err_mv"]``. At every corner the lower A0
and phase margin are those with the output at 0.3 V and at VDD. With
IBIAS open, TEST_OUT sits within 0.3 mV of VSS while the expected level is
the bus level shown (0.92 to 1.28 V), so the precharged-line check fails.
Start-up is the time from TEST_EN rising until TEST_OUT stays within
10 mV of BUS, with every supply ramped from zero before it.

Output VDS,sat of the output NMOS with TEST_OUT at 0.3 V was read from an
operating point of the amplifier alone (scratch run, not a bench). It is
0.09 V at ss_cold, fs_cold and sf_cold, 0.11 V at tt and 0.145 V at
ff_hot.

The nulling resistor was checked in char/buffer_rz_noise.sp at the
typical corner. It is 4.42 kOhm and its output noise is 1.000 times
sqrt(4kTR). The bench simulates it at all five corners.

Open points
-----------

- A0 is 69.7 dB at ff_hot, short of the 70 dB target, and the output
  NMOS is closest to leaving saturation there. The gain error it causes
  is below 0.3 mV, well inside the tracking limit.
- The fifteen off observation gates draw 0.65 nA from the bus at ff_hot
  with their inputs at VDD, against a 20 nA budget, since the second
  switch of each gate has L = 0.5 um. The bus_leak_na row above is from
  ``signoff sim signoff/kilrow.toml buffer --corner CORNER`` of the
  commit that made the tracking figure start at the gate's input. That
  figure now includes the drop of this current across the on gate and
  gave 0.03 to 0.09 mV over the five corners.
- The crossings outside the five corners have not been run.
- The stability figures come from an AC loop break. No large-signal
  ringing check beyond the settling steps was run.
