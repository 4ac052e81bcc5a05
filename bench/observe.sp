Kilrow test port observation of a floating data line
.include $ROOT/spice/kr_array.spice
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/spice/kr_macro.spice
.include $ROOT/build/logic/kr_logic.spice
.csparam vddc={vdd}

* SUPPLIES
vcore vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vbench vbench 0 {vdd}

* TEST PINS
* TEST_EN is low for the reset width, then 24 zeros go through the chain and
* the token enters OBS[0]. After the check of the precharged DL[0], the token
* steps through DLB[0], INP[0] and INN[0] to DL[1], and one more pulse moves
* it on to DLB[1]. Sixteen more pulses then leave ones on INJ[1] and OBS[4],
* so TEST_IN drives DL[1] through the inject and cut gates of slice 1 while
* its own follower is observed, for the two-point calibration.
vtest_en test_en_source 0 pwl(0 0 20n 0 20.1n {vdd})
xtest_en test_en_source 0 0 vbench vbench test_en sky130_fd_sc_hd__buf_2
vtclk tclk_source 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd}
+ 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n
+ 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n
+ {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0
+ 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 360n 0 360.1n {vdd} 370n
+ {vdd} 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0
+ 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0 440n 0 440.1n {vdd} 450n {vdd} 450.1n 0 460n 0 460.1n
+ {vdd} 470n {vdd} 470.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0 500n 0 500.1n {vdd} 510n {vdd}
+ 510.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0 2580n 0 2580.1n {vdd} 2590n {vdd} 2590.1n 0 2600n
+ 0 2600.1n {vdd} 2610n {vdd} 2610.1n 0 2620n 0 2620.1n {vdd} 2630n {vdd} 2630.1n 0 2640n 0 2640.1n
+ {vdd} 2650n {vdd} 2650.1n 0 4650n 0 4650.1n {vdd} 4660n {vdd} 4660.1n 0
+ 4700n 0 4700.1n {vdd} 4710n {vdd} 4710.1n 0 4720n 0 4720.1n {vdd} 4730n {vdd} 4730.1n 0 4740n 0 4740.1n {vdd} 4750n {vdd} 4750.1n 0
+ 4760n 0 4760.1n {vdd} 4770n {vdd} 4770.1n 0 4780n 0 4780.1n {vdd} 4790n {vdd} 4790.1n 0 4800n 0 4800.1n {vdd} 4810n {vdd} 4810.1n 0
+ 4820n 0 4820.1n {vdd} 4830n {vdd} 4830.1n 0 4840n 0 4840.1n {vdd} 4850n {vdd} 4850.1n 0 4860n 0 4860.1n {vdd} 4870n {vdd} 4870.1n 0
+ 4880n 0 4880.1n {vdd} 4890n {vdd} 4890.1n 0 4900n 0 4900.1n {vdd} 4910n {vdd} 4910.1n 0 4920n 0 4920.1n {vdd} 4930n {vdd} 4930.1n 0
+ 4940n 0 4940.1n {vdd} 4950n {vdd} 4950.1n 0 4960n 0 4960.1n {vdd} 4970n {vdd} 4970.1n 0 4980n 0 4980.1n {vdd} 4990n {vdd} 4990.1n 0
+ 5000n 0 5000.1n {vdd} 5010n {vdd} 5010.1n 0)
xtclk tclk_source 0 0 vbench vbench tclk sky130_fd_sc_hd__buf_2
vtsi tsi_source 0 pwl(0 0 515n 0 515.1n {vdd} 535n {vdd} 535.1n 0 4915n 0 4915.1n {vdd} 4935n {vdd} 4935.1n 0)
xtsi tsi_source 0 0 vbench vbench tsi sky130_fd_sc_hd__buf_2

* CLOCK AND INPUTS
* One write of 1001 to row 15 at column address 3, then a read. The clock
* stops high after the read, so the data lines float at their read levels.
vclk clk_source 0 pwl(0 0 2540n 0 2540.1n {vdd} 2550n {vdd} 2550.1n 0 2560n 0 2560.1n {vdd})
xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vwe we_source 0 pwl(0 {vdd} 2550n {vdd} 2550.1n 0)
xwe we_source 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vaddress address_source 0 {vdd}
xa0 address_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xa1 address_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xa2 address_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xa3 address_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xa4 address_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
xa5 address_source 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
vdin0 din0_source 0 {vdd}
vdin1 din1_source 0 0
vdin2 din2_source 0 0
vdin3 din3_source 0 {vdd}
xdin0 din0_source 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xdin1 din1_source 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xdin2 din2_source 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xdin3 din3_source 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* TESTER
* TEST_IN rests at the inject common mode, then steps to the two calibration
* levels, and the bias current starts with test mode.
.csparam cal_low=1.1
.csparam cal_high=1.7
vtest_in_p test_in_p_source 0 pwl(0 {vdd-0.05} 5030n {vdd-0.05} 5030.1n 1.1 5450n 1.1 5450.1n 1.7)
vtest_in_n test_in_n_source 0 pwl(0 {vdd-0.05} 5030n {vdd-0.05} 5030.1n 1.1 5450n 1.1 5450.1n 1.7)
rtest_in_p test_in_p_source test_in_p 50
rtest_in_n test_in_n_source test_in_n 50
ctest_in_p test_in_p 0 2p
ctest_in_n test_in_n 0 2p
iibias 0 ibias pwl(0 0 20n 0 120n 10u)
ribias ibias 0 100meg
ctest_out test_out 0 5p
rtest_out test_out 0 1meg

* MACRO
xmacro clk we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 test_en tclk tsi tso
+ test_in_p test_in_n test_out ibias vdd5 vdd vdd vdd vdd 0 kr_macro

* OUTPUT LOADS
xload0 dout0 0 0 vbench vbench dout0_load sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f
xload1 dout1 0 0 vbench vbench dout1_load sky130_fd_sc_hd__buf_2
cdout1 dout1 0 10f
xload2 dout2 0 0 vbench vbench dout2_load sky130_fd_sc_hd__buf_2
cdout2 dout2 0 10f
xload3 dout3 0 0 vbench vbench dout3_load sky130_fd_sc_hd__buf_2
cdout3 dout3 0 10f
xload_tso tso 0 0 vbench vbench tso_load sky130_fd_sc_hd__buf_2
ctso tso 0 10f

* BACKGROUND
* as in the macro bench, with row 15 of the critical columns opposite to the word
.ic v(xmacro.xarray.xc0_3.q)={vdd} v(xmacro.xarray.xc0_3.qb)=0 v(xmacro.xarray.xc0_7.q)=0 v(xmacro.xarray.xc0_7.qb)={vdd} v(xmacro.xarray.xc0_11.q)={vdd} v(xmacro.xarray.xc0_11.qb)=0 v(xmacro.xarray.xc0_15.q)=0 v(xmacro.xarray.xc0_15.qb)={vdd}
.ic v(xmacro.xarray.xc1_3.q)={vdd} v(xmacro.xarray.xc1_3.qb)=0 v(xmacro.xarray.xc1_7.q)=0 v(xmacro.xarray.xc1_7.qb)={vdd} v(xmacro.xarray.xc1_11.q)={vdd} v(xmacro.xarray.xc1_11.qb)=0 v(xmacro.xarray.xc1_15.q)=0 v(xmacro.xarray.xc1_15.qb)={vdd}
.ic v(xmacro.xarray.xc2_3.q)={vdd} v(xmacro.xarray.xc2_3.qb)=0 v(xmacro.xarray.xc2_7.q)=0 v(xmacro.xarray.xc2_7.qb)={vdd} v(xmacro.xarray.xc2_11.q)={vdd} v(xmacro.xarray.xc2_11.qb)=0 v(xmacro.xarray.xc2_15.q)=0 v(xmacro.xarray.xc2_15.qb)={vdd}
.ic v(xmacro.xarray.xc3_3.q)={vdd} v(xmacro.xarray.xc3_3.qb)=0 v(xmacro.xarray.xc3_7.q)=0 v(xmacro.xarray.xc3_7.qb)={vdd} v(xmacro.xarray.xc3_11.q)={vdd} v(xmacro.xarray.xc3_11.qb)=0 v(xmacro.xarray.xc3_15.q)=0 v(xmacro.xarray.xc3_15.qb)={vdd}
.ic v(xmacro.xarray.xc4_3.q)={vdd} v(xmacro.xarray.xc4_3.qb)=0 v(xmacro.xarray.xc4_7.q)=0 v(xmacro.xarray.xc4_7.qb)={vdd} v(xmacro.xarray.xc4_11.q)={vdd} v(xmacro.xarray.xc4_11.qb)=0 v(xmacro.xarray.xc4_15.q)=0 v(xmacro.xarray.xc4_15.qb)={vdd}
.ic v(xmacro.xarray.xc5_3.q)={vdd} v(xmacro.xarray.xc5_3.qb)=0 v(xmacro.xarray.xc5_7.q)=0 v(xmacro.xarray.xc5_7.qb)={vdd} v(xmacro.xarray.xc5_11.q)={vdd} v(xmacro.xarray.xc5_11.qb)=0 v(xmacro.xarray.xc5_15.q)=0 v(xmacro.xarray.xc5_15.qb)={vdd}
.ic v(xmacro.xarray.xc6_3.q)={vdd} v(xmacro.xarray.xc6_3.qb)=0 v(xmacro.xarray.xc6_7.q)=0 v(xmacro.xarray.xc6_7.qb)={vdd} v(xmacro.xarray.xc6_11.q)={vdd} v(xmacro.xarray.xc6_11.qb)=0 v(xmacro.xarray.xc6_15.q)=0 v(xmacro.xarray.xc6_15.qb)={vdd}
.ic v(xmacro.xarray.xc7_3.q)={vdd} v(xmacro.xarray.xc7_3.qb)=0 v(xmacro.xarray.xc7_7.q)=0 v(xmacro.xarray.xc7_7.qb)={vdd} v(xmacro.xarray.xc7_11.q)={vdd} v(xmacro.xarray.xc7_11.qb)=0 v(xmacro.xarray.xc7_15.q)=0 v(xmacro.xarray.xc7_15.qb)={vdd}
.ic v(xmacro.xarray.xc8_3.q)={vdd} v(xmacro.xarray.xc8_3.qb)=0 v(xmacro.xarray.xc8_7.q)=0 v(xmacro.xarray.xc8_7.qb)={vdd} v(xmacro.xarray.xc8_11.q)={vdd} v(xmacro.xarray.xc8_11.qb)=0 v(xmacro.xarray.xc8_15.q)=0 v(xmacro.xarray.xc8_15.qb)={vdd}
.ic v(xmacro.xarray.xc9_3.q)={vdd} v(xmacro.xarray.xc9_3.qb)=0 v(xmacro.xarray.xc9_7.q)=0 v(xmacro.xarray.xc9_7.qb)={vdd} v(xmacro.xarray.xc9_11.q)={vdd} v(xmacro.xarray.xc9_11.qb)=0 v(xmacro.xarray.xc9_15.q)=0 v(xmacro.xarray.xc9_15.qb)={vdd}
.ic v(xmacro.xarray.xc10_3.q)={vdd} v(xmacro.xarray.xc10_3.qb)=0 v(xmacro.xarray.xc10_7.q)=0 v(xmacro.xarray.xc10_7.qb)={vdd} v(xmacro.xarray.xc10_11.q)={vdd} v(xmacro.xarray.xc10_11.qb)=0 v(xmacro.xarray.xc10_15.q)=0 v(xmacro.xarray.xc10_15.qb)={vdd}
.ic v(xmacro.xarray.xc11_3.q)={vdd} v(xmacro.xarray.xc11_3.qb)=0 v(xmacro.xarray.xc11_7.q)=0 v(xmacro.xarray.xc11_7.qb)={vdd} v(xmacro.xarray.xc11_11.q)={vdd} v(xmacro.xarray.xc11_11.qb)=0 v(xmacro.xarray.xc11_15.q)=0 v(xmacro.xarray.xc11_15.qb)={vdd}
.ic v(xmacro.xarray.xc12_3.q)={vdd} v(xmacro.xarray.xc12_3.qb)=0 v(xmacro.xarray.xc12_7.q)=0 v(xmacro.xarray.xc12_7.qb)={vdd} v(xmacro.xarray.xc12_11.q)={vdd} v(xmacro.xarray.xc12_11.qb)=0 v(xmacro.xarray.xc12_15.q)=0 v(xmacro.xarray.xc12_15.qb)={vdd}
.ic v(xmacro.xarray.xc13_3.q)={vdd} v(xmacro.xarray.xc13_3.qb)=0 v(xmacro.xarray.xc13_7.q)=0 v(xmacro.xarray.xc13_7.qb)={vdd} v(xmacro.xarray.xc13_11.q)={vdd} v(xmacro.xarray.xc13_11.qb)=0 v(xmacro.xarray.xc13_15.q)=0 v(xmacro.xarray.xc13_15.qb)={vdd}
.ic v(xmacro.xarray.xc14_3.q)={vdd} v(xmacro.xarray.xc14_3.qb)=0 v(xmacro.xarray.xc14_7.q)=0 v(xmacro.xarray.xc14_7.qb)={vdd} v(xmacro.xarray.xc14_11.q)={vdd} v(xmacro.xarray.xc14_11.qb)=0 v(xmacro.xarray.xc14_15.q)=0 v(xmacro.xarray.xc14_15.qb)={vdd}
.ic v(xmacro.xarray.xc15_0.q)=0 v(xmacro.xarray.xc15_0.qb)={vdd} v(xmacro.xarray.xc15_1.q)=0 v(xmacro.xarray.xc15_1.qb)={vdd} v(xmacro.xarray.xc15_2.q)=0 v(xmacro.xarray.xc15_2.qb)={vdd} v(xmacro.xarray.xc15_3.q)=0 v(xmacro.xarray.xc15_3.qb)={vdd}
.ic v(xmacro.xarray.xc15_4.q)=0 v(xmacro.xarray.xc15_4.qb)={vdd} v(xmacro.xarray.xc15_5.q)=0 v(xmacro.xarray.xc15_5.qb)={vdd} v(xmacro.xarray.xc15_6.q)=0 v(xmacro.xarray.xc15_6.qb)={vdd} v(xmacro.xarray.xc15_7.q)={vdd} v(xmacro.xarray.xc15_7.qb)=0
.ic v(xmacro.xarray.xc15_8.q)=0 v(xmacro.xarray.xc15_8.qb)={vdd} v(xmacro.xarray.xc15_9.q)=0 v(xmacro.xarray.xc15_9.qb)={vdd} v(xmacro.xarray.xc15_10.q)=0 v(xmacro.xarray.xc15_10.qb)={vdd} v(xmacro.xarray.xc15_11.q)={vdd} v(xmacro.xarray.xc15_11.qb)=0
.ic v(xmacro.xarray.xc15_12.q)=0 v(xmacro.xarray.xc15_12.qb)={vdd} v(xmacro.xarray.xc15_13.q)=0 v(xmacro.xarray.xc15_13.qb)={vdd} v(xmacro.xarray.xc15_14.q)=0 v(xmacro.xarray.xc15_14.qb)={vdd} v(xmacro.xarray.xc15_15.q)=0 v(xmacro.xarray.xc15_15.qb)={vdd}

* KLU gives the figures of the default solver in less time. The step limit
* stays at 2 ns, because coarser steps leave trapezoidal ringing of 15 uV and
* more on the floating DL1.
.option klu
.tran 2n 5860n
.save v(clk) v(tclk) v(tso) v(test_out) v(xmacro.bus) v(xmacro.dl0) v(xmacro.dl1) v(xmacro.dlb1)
+ v(xmacro.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(xmacro.obs4) v(xmacro.inj1) v(xmacro.cut1)

.control
set num_threads=1
run
let half = vddc/2
let missing = 0

* CHAIN CLEAR
let tso_max = 1e30
meas tran tso_max max v(tso) from=30n to=515n
let missing = missing + (tso_max gt 1e29)
let tso_errors = tso_max gt half

* PRECHARGED DL0
* the tester's check that IBIAS is present
let cal_out = 1e30
let cal_dl0 = 1e30
let cal_bus = 1e30
meas tran cal_out find v(test_out) at=2529n
meas tran cal_dl0 find v(xmacro.dl0) at=2529n
meas tran cal_bus find v(xmacro.bus) at=2529n
let missing = missing + (cal_out gt 1e29) + (cal_dl0 gt 1e29) + (cal_bus gt 1e29)
let shift_dl0 = cal_out - cal_dl0

* READ
let read0 = 1e30
let read1 = 1e30
let read2 = 1e30
let read3 = 1e30
meas tran read0 find v(dout0) at=2575n
meas tran read1 find v(dout1) at=2575n
meas tran read2 find v(dout2) at=2575n
meas tran read3 find v(dout3) at=2575n
let missing = missing + (read0 gt 1e29) + (read1 gt 1e29) + (read2 gt 1e29) + (read3 gt 1e29)
let read_errors = (read0 lt half) + (read1 gt half) + (read2 gt half) + (read3 lt half)

* DL1 AT SENSE ENABLE AND AFTER THE LATCH
let t_sae = 1e30
meas tran t_sae when v(xmacro.sae)=half rise=1 td=2555n
let missing = missing + (t_sae gt 1e29)
let dl1_sae = 1e30
let dlb1_sae = 1e30
let dl1_read = 1e30
let dlb1_read = 1e30
meas tran dl1_sae find v(xmacro.dl1) at=$&t_sae
meas tran dlb1_sae find v(xmacro.dlb1) at=$&t_sae
meas tran dl1_read find v(xmacro.dl1) at=2575n
meas tran dlb1_read find v(xmacro.dlb1) at=2575n
let missing = missing + (dl1_sae gt 1e29) + (dlb1_sae gt 1e29) + (dl1_read gt 1e29) + (dlb1_read gt 1e29)

* OBSERVATION OF DL1
let dl1_open = 1e30
let dl1_opened = 1e30
let dl1_close = 1e30
let out_close = 1e30
let bus_close = 1e30
let dl1_after = 1e30
meas tran dl1_open find v(xmacro.dl1) at=2649n
meas tran dl1_opened find v(xmacro.dl1) at=2700n
meas tran dl1_close find v(xmacro.dl1) at=4649n
meas tran out_close find v(test_out) at=4649n
meas tran bus_close find v(xmacro.bus) at=4649n
meas tran dl1_after find v(xmacro.dl1) at=4690n
let missing = missing + (dl1_open gt 1e29) + (dl1_opened gt 1e29) + (dl1_close gt 1e29)
let missing = missing + (out_close gt 1e29) + (bus_close gt 1e29) + (dl1_after gt 1e29)

* OTHER SLICES DURING AND AFTER
let dout0_min = 1e30
let dout2_max = 1e30
let dout3_min = 1e30
meas tran dout0_min min v(dout0) from=2575n to=4700n
meas tran dout2_max max v(dout2) from=2575n to=4700n
meas tran dout3_min min v(dout3) from=2575n to=4700n
let missing = missing + (dout0_min gt 1e29) + (dout2_max gt 1e29) + (dout3_min gt 1e29)
let errors = (dout0_min lt half) + (dout2_max gt half) + (dout3_min lt half)

* TWO-POINT CALIBRATION OF THE DL1 FOLLOWER
let out_low = 1e30
let out_high = 1e30
let dl1_low = 1e30
let dl1_high = 1e30
let obs4_cal = 1e30
let inj1_cal = 1e30
let cut1_cal = 1e30
meas tran out_low find v(test_out) at=5440n
meas tran out_high find v(test_out) at=5850n
meas tran dl1_low find v(xmacro.dl1) at=5440n
meas tran dl1_high find v(xmacro.dl1) at=5850n
meas tran obs4_cal find v(xmacro.obs4) at=5440n
meas tran inj1_cal find v(xmacro.inj1) at=5440n
meas tran cut1_cal find v(xmacro.cut1) at=5440n
let missing = missing + (out_low gt 1e29) + (out_high gt 1e29) + (dl1_low gt 1e29) + (dl1_high gt 1e29)
let missing = missing + (obs4_cal gt 1e29) + (inj1_cal gt 1e29) + (cut1_cal gt 1e29)
let pattern_errors = (obs4_cal lt half) + (inj1_cal lt half) + (cut1_cal gt half)
if pattern_errors gt 0
  echo "observe: the chain does not hold OBS[4] and INJ[1] with CUT[1] clear for the calibration"
end
let missing = missing + pattern_errors

* FIGURES
if missing gt 0
  echo "observe: $&missing measures failed, no figures printed"
else
  * gain and level from the tester's two TEST_IN levels, not from the node
  let cal_gain = (out_high - out_low)/(cal_high - cal_low)
  let dl1_estimate = cal_low + (out_close - out_low)/cal_gain
  let err_mv = 1e3*abs(dl1_estimate - dl1_close)
  let node_low = abs(dl1_low - cal_low)
  let node_high = abs(dl1_high - cal_high)
  let cal_node_mv = 1e3*(node_low + node_high + abs(node_low - node_high))/2
  let dl_step_mv = 1e3*abs(dl1_after - dl1_close)
  let droop_mv = 1e3*(dl1_open - dl1_close)
  let shift_dl0_mv = 1e3*shift_dl0
  let dl_open_mv = 1e3*(dl1_open - dl1_opened)
  let buffer_offset_mv = 1e3*(out_close - bus_close)
  let dv_sae_mv = 1e3*(dlb1_sae - dl1_sae)
  let kick_mv = 1e3*(dl1_sae - dl1_read)
  echo "err_mv = $&err_mv"
  echo "dl_step_mv = $&dl_step_mv"
  echo "errors = $&errors"
  echo "read_errors = $&read_errors"
  echo "tso_errors = $&tso_errors"
  echo "droop_mv = $&droop_mv"
  echo "shift_dl0_mv = $&shift_dl0_mv"
  echo "cal_gain = $&cal_gain"
  echo "cal_node_mv = $&cal_node_mv"
  echo "dl1_estimate_v = $&dl1_estimate"
  echo "dl_open_mv = $&dl_open_mv"
  echo "buffer_offset_mv = $&buffer_offset_mv"
  echo "dv_sae_mv = $&dv_sae_mv"
  echo "kick_mv = $&kick_mv"
  echo "dl1_read_v = $&dl1_read"
  echo "dlb1_read_v = $&dlb1_read"
  echo "dl1_v = $&dl1_close"
  echo "test_out_v = $&out_close"
end
.endc
.end
