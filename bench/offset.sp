Kilrow sense amplifier offset at the bitlines of column 15

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
.csparam vddc={vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COLUMN 15
* Wordlines all low. Row 15 holds the critical cell and the other fifteen
* hold the opposite value, so their leakage works against the read.
xc0 bl blb 0 vdd 0 kr_bitcell
xc1 bl blb 0 vdd 0 kr_bitcell
xc2 bl blb 0 vdd 0 kr_bitcell
xc3 bl blb 0 vdd 0 kr_bitcell
xc4 bl blb 0 vdd 0 kr_bitcell
xc5 bl blb 0 vdd 0 kr_bitcell
xc6 bl blb 0 vdd 0 kr_bitcell
xc7 bl blb 0 vdd 0 kr_bitcell
xc8 bl blb 0 vdd 0 kr_bitcell
xc9 bl blb 0 vdd 0 kr_bitcell
xc10 bl blb 0 vdd 0 kr_bitcell
xc11 bl blb 0 vdd 0 kr_bitcell
xc12 bl blb 0 vdd 0 kr_bitcell
xc13 bl blb 0 vdd 0 kr_bitcell
xc14 bl blb 0 vdd 0 kr_bitcell
xc15 bl blb 0 vdd 0 kr_bitcell
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

* bitline wire, 16 rows at 1.6 um
cbl bl 0 5f
cblb blb 0 5f

* DUMMY COLUMNS
* the three unselected mux inputs, precharged and floating
xpd0 pch_b bld0 blbd0 vdd kr_precharge
xpd1 pch_b bld1 blbd1 vdd kr_precharge
xpd2 pch_b bld2 blbd2 vdd kr_precharge
cbld0 bld0 0 5f
cblbd0 blbd0 0 5f
cbld1 bld1 0 5f
cblbd1 blbd1 0 5f
cbld2 bld2 0 5f
cblbd2 blbd2 0 5f

* PRECHARGE, MUX, WRITE DRIVER
* Precharge is off for the whole read: the bench sources set the bitlines.
vpch pch_b 0 {vdd}
xpb pch_b bl blb vdd kr_precharge
xpl pch_b dl dlb vdd kr_precharge
xmux bld0 blbd0 bld1 blbd1 bld2 blbd2 bl blb dl dlb 0 0 0 vdd vdd 0 kr_colmux
xwd 0 0 dl dlb vdd 0 kr_write_driver

* BITLINE DIFFERENTIAL
* 5 kOhm source impedance on each line stands in for the column's own
* drive, so kickback from the amplifier reaches the bitlines as in a read
vbl srcp 0 {vdd-0.05}
vblb srcn 0 {vdd-0.05}
rbl srcp bl 5k
rblb srcn blb 5k

* SLICE
.include $ROOT/spice/kr_sense_slice.spice
* cut gates on, inject gates off, followers off, bus parked at VSS
xs dl dlb vdd vdd 0 0 0 0 0 0 vbn 0 sae dout vdd 0 kr_sense_slice

* SENSE ENABLE
vsae saein 0 pulse(0 {vdd} 0.3n 100p 100p 4n 8n)
xsae saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* OUTPUT LOAD
xdl dout 0 0 vdd vdd doutl sky130_fd_sc_hd__buf_2
cdout dout 0 10f

* SR latch starts at DOUT low in every read
.ic v(xs.xsa.q)=0 v(xs.xsa.qb)={vdd}

.save v(sae) v(dout) v(xs.xsa.outn) v(xs.xsa.outp)

.control
set num_threads=1
let vcm = vddc - 0.05
let lo = -0.064
let hi = 0.064
let step = 0
let faults = 0
let slow = 0

* BINARY SEARCH
* DOUT is 1 when INP is above INN, so a 1 moves the upper bound down. The
* last reads sit within microvolts of the trip point and may still be
* regenerating at the sample time, so the latch sign decides and DOUT is
* checked only on reads that have resolved to the rails.
while step < 13
  let mid = (lo + hi) / 2
  let vp = vcm + mid / 2
  let vn = vcm - mid / 2
  alter vbl dc = $&vp
  alter vblb dc = $&vn
  tran 10p 3.5n
  let vdout = -1
  let vout = -1
  let voutb = -1
  meas tran vdout find v(dout) at=3.4n
  meas tran vout find v(xs.xsa.outp) at=3.4n
  meas tran voutb find v(xs.xsa.outn) at=3.4n
  if vdout < -0.5 | vout < -0.5 | voutb < -0.5
    echo "read $&step: a measure is missing"
    let faults = faults + 1
  end
  let split = vout - voutb
  if abs(split) < 0.1
    echo "read $&step: latch undecided"
    let faults = faults + 1
  end
  if abs(split) < 0.9 * vddc
    let slow = slow + 1
  end
  if split > 0
    if abs(split) > 0.9 * vddc & vdout < 0.5 * vddc
      echo "read $&step: DOUT disagrees with the latch"
      let faults = faults + 1
    end
    let hi = mid
  else
    if abs(split) > 0.9 * vddc & vdout > 0.5 * vddc
      echo "read $&step: DOUT disagrees with the latch"
      let faults = faults + 1
    end
    let lo = mid
  end
  destroy all
  let step = step + 1
end

* RESULT
* A bracket that still touches either end means no flip inside the range.
if lo <= -0.064 | hi >= 0.064
  echo "offset outside plus and minus 64 mV"
  let faults = faults + 1
end
echo "reads not resolved to the rails: $&slow"
if faults = 0
  let vos_mv = 1000 * (lo + hi) / 2
  print vos_mv
else
  echo "offset search void: $&faults faults"
end
.endc
.end
