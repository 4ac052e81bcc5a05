Kilrow sense amplifier offset at the bitlines of column 15

* SUPPLY
vdd vdd 0 {vdd}
.csparam vddc={vdd}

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
xpd0 pch_off bld0 blbd0 vdd kr_precharge
xpd1 pch_off bld1 blbd1 vdd kr_precharge
xpd2 pch_off bld2 blbd2 vdd kr_precharge
cbld0 bld0 0 5f
cblbd0 blbd0 0 5f
cbld1 bld1 0 5f
cblbd1 blbd1 0 5f
cbld2 bld2 0 5f
cblbd2 blbd2 0 5f

* PRECHARGE, MUX, WRITE DRIVER
* Precharge is off for the whole run: the bench sources set the bitlines.
vpch pch_off 0 {vdd}
xpb pch_off bl blb vdd kr_precharge
xpl pch_off dl dlb vdd kr_precharge
xmux bld0 blbd0 bld1 blbd1 bld2 blbd2 bl blb dl dlb 0 0 0 vdd vdd 0 kr_colmux
xwd 0 0 dl dlb vdd 0 kr_write_driver

* BITLINE DIFFERENTIAL
* Each line is the common mode plus half the differential. The control
* section writes the PWL corners, one edge in the low phase of every read,
* so each level change is a breakpoint. The PWL levels carry 0.1 V of the
* common mode, because ngspice reads a negative number inside an alter
* vector as a subtraction from the one before. 5 kOhm on each line stands
* in for the column's own drive.
vcm cm 0 {vdd-0.15}
vbl srcp cm pwl(0 0.1 1 0.1)
vblb srcn cm pwl(0 0.1 1 0.1)
rbl srcp bl 5k
rblb srcn blb 5k

* SENSE ENABLE
* The chip's timing block fires SAE from the bench clock into the four
* slices and the SAE wire inside the block, as in the macro.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vrwe rwe 0 0
xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing

* STEP WINDOW
* The search tightens its tolerances from 1.5 to 4 ns after CLK rises. SAE
* crosses half VDD about 1.9 ns after CLK and DOUT switches by about 3.6 ns,
* which the second warm-up read checks.
.csparam wopen=1.5n wclose=4n

* SLICES
* Mission mode: cut gates on until SAE, inject gates off, VBN low so the
* followers are off, bus parked at VSS. Slice 0 reads column 15, and the
* other three load SAE with their inputs at the common mode.
xs0 dl dlb vdd vdd 0 0 0 0 0 0 0 0 sae dout vdd 0 kr_sense_slice
xs1 cm_1 cm_1 vdd vdd 0 0 0 0 0 0 0 0 sae dout1 vdd 0 kr_sense_slice
xs2 cm_2 cm_2 vdd vdd 0 0 0 0 0 0 0 0 sae dout2 vdd 0 kr_sense_slice
xs3 cm_3 cm_3 vdd vdd 0 0 0 0 0 0 0 0 sae dout3 vdd 0 kr_sense_slice
rcm1 cm cm_1 5k
rcm2 cm cm_2 5k
rcm3 cm cm_3 5k

* OUTPUT LOADS
xdl0 dout 0 0 vdd vdd doutl0 sky130_fd_sc_hd__buf_2
xdl1 dout1 0 0 vdd vdd doutl1 sky130_fd_sc_hd__buf_2
xdl2 dout2 0 0 vdd vdd doutl2 sky130_fd_sc_hd__buf_2
xdl3 dout3 0 0 vdd vdd doutl3 sky130_fd_sc_hd__buf_2
cdout0 dout 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* SEARCH
* The search and its checks are shared with the slice's own offset bench.
.include $ROOT/bench/offset_search.inc
.end
