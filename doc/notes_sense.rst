Sense amplifier and sense slice
===============================

Design
------

kr_sense_amp is a StrongARM latch with an NMOS input pair on a single NMOS
tail, cross-coupled NMOS and PMOS pairs, and four PMOS reset devices that
hold every internal node at VDD while SAE is low. SAE high evaluates. The
latch outputs drive a NAND SR latch and an inverter drives DOUT, so DOUT
holds the last read through reset.

DOUT is 1 when INP is above INN. Internally INP above INN pulls ``outn``
low first, which sets ``q``.

kr_sense_slice is the layout leaf. It contains one amplifier and the test
access around it:

- two cut gates (DL to INP, DLB to INN), conducting while CUT is low;
- two inject gates (TIP to INP, TIN to INN), conducting while INJ is high,
  so a column's leakage can be observed with both sets conducting;
- four source followers on DL, DLB, INP and INN (OBS0 to OBS3), each with a
  switched copy of the VBN sink, so a follower draws current only while its
  own OBS bit is set;
- four kr_obs_gate T-switches from the follower outputs to BUS;
- local inverters for CUTB and INJB, and wire loads on INP, INN and the
  follower outputs.

The observed node sees only the follower's gate.

.. list-table:: Ports of kr_sense_slice
   :header-rows: 1

   * - port
     - function
   * - DL, DLB
     - data line pair from the column mux
   * - TIP, TIN
     - tester differential (TEST_IN_P, TEST_IN_N)
   * - CUT
     - high opens the cut gates
   * - INJ
     - high closes the inject gates
   * - OBS0 to OBS3
     - observe DL, DLB, INP, INN
   * - VBN
     - follower sink bias from the test buffer's 2 uA diode (2 x 1 um)
   * - BUS
     - analog test bus
   * - SAE, DOUT
     - sense enable and read data
   * - VDD, VSS
     - core supply

Sizing
------

.. list-table:: Device sizes (W x L in um)
   :header-rows: 1

   * - device
     - size
     - reason
   * - tail
     - 1 x 0.15
     - a weak tail lengthens integration, so the latch devices count less
   * - input pair
     - 6 x 0.36
     - 2.5 mV threshold sigma a device (kit mismatch model)
   * - latch NMOS, PMOS
     - 2 x 0.5
     - 4.3 and 5.1 mV threshold sigma
   * - reset PMOS (four)
     - 1 x 0.5
     - 6.9 mV threshold sigma (see the reset failure below)
   * - SR latch, DOUT driver
     - 0.42, and 1.26 / 0.64
     - DOUT drives a buf_2 input and 10 fF
   * - cut and inject PMOS
     - 3 x 0.15
     - 1.2 kOhm at tt, 1.6 kOhm at ss_cold, and equal paths for kickback
   * - cut and inject NMOS
     - 0.84 and 0.42 x 0.15
     - levels far below VDD
   * - follower
     - 0.42 x 0.6, body to source
     - gain 0.988 at 1.75 V
   * - follower sink
     - 2 x 1
     - copy of the VBN diode, about 2 uA
   * - follower switch
     - 1 x 0.15
     - in series with the sink

The threshold sigmas are per device, from ``ngspice -b char/sense_mismatch.sp``
(40 instances of each device at tt with the kit's mismatch switch on). They
agree with the kit's formula, which for nfet_01v8 multiplies the bare
coefficient by a geometry factor that grows at small W and L (2.75 mV
expected for the input device).

``ngspice -b char/sense_gmid.sp`` sweeps gm/ID of the input device at
L = 0.15, 0.36 and 1 um with the drain at 0.9 V. At the first instant of
evaluation (VGS = 1.75 V) gm/ID is 1.2 /V, rising to 4.8 /V at VGS = 1.0 V.
The gate capacitance of one input device is 3.2 fF with the device off (as
during precharge, when the tail node floats high) and 8.8 fF when on, so INP
stays within the 15 fF of the bitline budget before SAE.

Offset testbench
----------------

bench/offset.sp holds one slice on column 15: sixteen kr_bitcell instances
with all wordlines low (row 15 holding the critical value and the other
fifteen the opposite value by .ic), 5 fF of bitline wire, precharge on the
bitline and data line pairs (off for the whole read), the column mux with
three precharged dummy pairs, and the write driver off. The differential is
applied at BL and BLB by DC sources through 5 kOhm each around VDD - 50 mV.
SAE comes from a sky130_fd_sc_hd__buf_2 driven by a pulse with 100 ps edges.
DOUT drives a buf_2 input and 10 fF.

The deck runs a 13-step binary search over plus and minus 64 mV in one
ngspice session and prints ``vos_mv``, the value of V(BL) - V(BLB) at which
DOUT changes. A read is decided by the sign of ``outp - outn`` 3.1 ns after
SAE. The run prints no figure when a measure is missing, when a latch has
not split by 0.1 V, when DOUT disagrees with a resolved latch, or when the
final bracket touches either end of the range.

Results
-------

.. list-table:: Results on the schematic
   :header-rows: 1

   * - figure
     - value
     - run
   * - offset sigma at tt, 40 samples (limit 12 mV, target 8 mV)
     - 4.68 mV, mean -0.25 mV, range -9.6 to 10.5 mV
     - ``signoff sim -j 1 build/wip/sense.toml offset --corner tt --samples 40``
   * - nominal offset at tt
     - 0.05 mV
     - same, with ``--samples 0``
   * - CPU time of one sample
     - 11.3 s (452 s for 40 samples on one core)
     - the 40-sample run
   * - resolve time at ss_cold, 150 mV, SAE to latch output at VDD/2
     - 0.279 ns (target 0.4 ns)
     - ``ngspice -b char/sense_resolve.sp``
   * - SAE to DOUT at ss_cold, 150 mV
     - 0.697 ns
     - same
   * - follower gain at tt, input at 1.75 V and 1.2 V
     - 0.988 and 0.980
     - ``ngspice -b char/sense_follower.sp``
   * - follower input range at tt (gain above 0.95)
     - 0.915 V to VDD
     - same
   * - follower error at 0.9 V after a calibration at 1.8 V, tt
     - 18.5 mV
     - same
   * - cut gate resistance at 1.75 V, tt
     - 1.19 kOhm (limit 2 kOhm)
     - same

In the 40-sample run every search finished with no fault, and one read in
one sample had not reached the rails at the sample time. The follower and
gate resistances were also run at the other four corners in a scratch deck
that is not part of the project. There the lower end of the follower range
was 0.96 V at ss_cold, 0.98 V at fs_cold, 0.87 V at ff_hot and 0.87 V at
sf_cold, and the cut gate was 1.58 kOhm at ss_cold and 1.25 kOhm at fs_cold.
The inject gate, now the same size as the cut gate, measured the same
1.19 kOhm at tt and 1.58 kOhm at ss_cold in that deck.

Failures and fixes
------------------

- **Offset that followed the stored bit.** With ``outn`` and ``outp`` on
  the top NMOS of each NAND stack, the gate load of that device depended on
  the value the SR latch held, and the nominal offset was about 30 mV. Each
  latch output now drives the bottom NMOS, whose channel is on whatever the
  latch holds. The nominal offset became -0.26 mV with DOUT starting low
  and +0.52 mV with DOUT starting high. With the final sizes it is 0.05 mV
  and 0.15 mV.
- **Reset devices dominated the offset.** With 0.42 x 0.15 um reset
  devices the first sizing gave 13.4 mV sigma over 10 samples. The reset
  devices still conduct while SAE rises and the tail turns on, so their
  18.7 mV threshold sigma enters directly. Delaying the tail behind two
  inverters so that the resets are off first made it worse (23.5 mV over 20
  samples in an amplifier-only scratch bench), probably because a sharp tail edge
  shortens integration. Longer, wider reset devices (1 x 0.5 um), the 1 um
  tail and 2 x 0.5 um latch pairs brought it under the target.
- **Slow resolution near the trip point.** With the weaker tail, reads
  within about 0.1 mV of the trip point were still regenerating 2 ns after
  SAE. The bench now samples 3.1 ns after SAE and decides on the latch sign.
- **Inject and bitline paths disagreed.** The tail edge pulls INP and INN
  down by about 300 mV in common mode on both paths. With 0.84 um inject
  PMOS the offset found through the inject path (50 Ohm and 2 pF tester
  source) differed from the bitline path by up to 5.6 mV over five samples.
  Inject gates sized as the cut gates (3 um PMOS) reduced the largest
  difference to 1.9 mV on the same five samples.

Open items
----------

- The common-mode kickback of about 300 mV at INP is large. It has not
  been reduced, and the procedure's 3 mV limit leaves little room beyond the
  1.9 mV seen above.
- The follower input range and gain were run at the other corners in a
  scratch deck only. ``char/sense_follower.sp`` runs tt.
- A follower whose observed node is below about 0.9 V leaves its range, so
  a data line that droops further than that reads low.
- The offset has been run at tt alone, as the row requires. No corner or
  crossing run of the offset bench was made.
- The schematic draws each input device as one 6 um device. The drawn
  common-centroid pair splits it into four 1.5 um fingers, which raises
  the kit's mismatch factor. The offset rerun on the drawn slice is in the
  design notes (Dense slice).
