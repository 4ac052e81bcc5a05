Kilrow sense amplifier offset at the bitline side of the cut gates, drawn blocks only

* SUPPLY
vdd vdd 0 {vdd}
.csparam vddc={vdd}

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
rbl srcp dl 5k
rblb srcn dlb 5k

* COLUMN LOAD
* Bitline, mux and data line of a column at the data line, 21 fF from an
* AC run of the column alone at tt (sixteen cells, precharge off, mux on).
cdl dl 0 21f
cdlb dlb 0 21f

* SENSE ENABLE
* The bench clock rises at 20k + 10 ns. SAE follows 3 ns later through a
* kit buffer and falls with the clock, as the timing block's does.
vsae sae_source 0 pulse(0 {vdd} 12.9n 100p 100p 6.9n 20n)
xsae sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4

* STEP WINDOW
* The search tightens its tolerances from 2.5 to 5 ns after the bench clock
* rises. SAE crosses half VDD about 3.1 ns after the clock and DOUT switches
* by about 4.65 ns, which the second warm-up read checks.
.csparam wopen=2.5n wclose=5n

* SLICES
* Mission mode: cut gates on until SAE, inject gates off, VBN low so the
* followers are off, bus parked at VSS. Slice 0 reads the column, and the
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
* The search and its checks are shared with the offset bench of the read path.
.include $ROOT/bench/offset_search.inc
.end
