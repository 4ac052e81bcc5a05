Kilrow offset procedure, four slices on their critical columns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/build/logic/kr_logic.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* TESTER PINS
* The procedure alters these DC sources between stops, so each reaches its
* pin through a kit buffer or the tester's 50 Ohm and 2 pF.
vclk clk_source 0 0
xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vtclk tclk_source 0 0
xtclk tclk_source 0 0 vbench vbench tclk sky130_fd_sc_hd__buf_2
vtsi tsi_source 0 0
xtsi tsi_source 0 0 vbench vbench tsi sky130_fd_sc_hd__buf_2
vtest_en test_en_source 0 0
xtest_en test_en_source 0 0 vbench vbench test_en sky130_fd_sc_hd__buf_2
vtest_in_p test_in_p_source 0 {vdd-0.05}
rtest_in_p test_in_p_source test_in_p 50
ctest_in_p test_in_p 0 2p
vtest_in_n test_in_n_source 0 {vdd-0.05}
rtest_in_n test_in_n_source test_in_n 50
ctest_in_n test_in_n 0 2p

* LOGIC
* reads of column address 3, so each mux passes its fourth input
xlogic clk vbench vbench 0 0 0 0 0 0 0 0 0 test_en tclk tsi ra0 ra1 ra2 ra3 ra4 ra5 rwe rdin0 rdin1 rdin2 rdin3 csel0 csel1 csel2 csel3 tso obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 obs9 obs10 obs11 obs12 obs13 obs14 obs15 cut0 cut1 cut2 cut3 inj0 inj1 inj2 inj3 park vdd 0 kr_logic
xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing

* TEST BUS
* followers stay unbiased, the bus is parked by the logic
xbus bus park 0 kr_test_bus

* SLICE 0 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench.
xc0_0 bl0 blb0 0 vdd 0 kr_bitcell
xc0_1 bl0 blb0 0 vdd 0 kr_bitcell
xc0_2 bl0 blb0 0 vdd 0 kr_bitcell
xc0_3 bl0 blb0 0 vdd 0 kr_bitcell
xc0_4 bl0 blb0 0 vdd 0 kr_bitcell
xc0_5 bl0 blb0 0 vdd 0 kr_bitcell
xc0_6 bl0 blb0 0 vdd 0 kr_bitcell
xc0_7 bl0 blb0 0 vdd 0 kr_bitcell
xc0_8 bl0 blb0 0 vdd 0 kr_bitcell
xc0_9 bl0 blb0 0 vdd 0 kr_bitcell
xc0_10 bl0 blb0 0 vdd 0 kr_bitcell
xc0_11 bl0 blb0 0 vdd 0 kr_bitcell
xc0_12 bl0 blb0 0 vdd 0 kr_bitcell
xc0_13 bl0 blb0 0 vdd 0 kr_bitcell
xc0_14 bl0 blb0 0 vdd 0 kr_bitcell
xc0_15 bl0 blb0 0 vdd 0 kr_bitcell
cbl0 bl0 0 5f
cblb0 blb0 0 5f
xdummy0_0 vdd bld0_0 blbd0_0 vdd kr_precharge
cbld0_0 bld0_0 0 5f
cblbd0_0 blbd0_0 0 5f
xdummy0_1 vdd bld0_1 blbd0_1 vdd kr_precharge
cbld0_1 bld0_1 0 5f
cblbd0_1 blbd0_1 0 5f
xdummy0_2 vdd bld0_2 blbd0_2 vdd kr_precharge
cbld0_2 bld0_2 0 5f
cblbd0_2 blbd0_2 0 5f
xprecharge0 vdd bl0 blb0 vdd kr_precharge
xdlprecharge0 vdd dl0 dlb0 vdd kr_precharge
xmux0 bld0_0 blbd0_0 bld0_1 blbd0_1 bld0_2 blbd0_2 bl0 blb0 dl0 dlb0 csel0 csel1 csel2 csel3 vdd 0 kr_colmux
xwrite0 rdin0 wde dl0 dlb0 vdd 0 kr_write_driver
vbl0 bl0_source 0 {vdd-0.05}
vblb0 blb0_source 0 {vdd-0.05}
rbl0 bl0_source bl0 5k
rblb0 blb0_source blb0 5k
xslice0 dl0 dlb0 test_in_p test_in_n cut0 inj0 obs0 obs1 obs2 obs3 0 bus sae dout0 vdd 0 kr_sense_slice
xload0 dout0 0 0 vbench vbench dout0_load sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f

* SLICE 1 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench.
xc1_0 bl1 blb1 0 vdd 0 kr_bitcell
xc1_1 bl1 blb1 0 vdd 0 kr_bitcell
xc1_2 bl1 blb1 0 vdd 0 kr_bitcell
xc1_3 bl1 blb1 0 vdd 0 kr_bitcell
xc1_4 bl1 blb1 0 vdd 0 kr_bitcell
xc1_5 bl1 blb1 0 vdd 0 kr_bitcell
xc1_6 bl1 blb1 0 vdd 0 kr_bitcell
xc1_7 bl1 blb1 0 vdd 0 kr_bitcell
xc1_8 bl1 blb1 0 vdd 0 kr_bitcell
xc1_9 bl1 blb1 0 vdd 0 kr_bitcell
xc1_10 bl1 blb1 0 vdd 0 kr_bitcell
xc1_11 bl1 blb1 0 vdd 0 kr_bitcell
xc1_12 bl1 blb1 0 vdd 0 kr_bitcell
xc1_13 bl1 blb1 0 vdd 0 kr_bitcell
xc1_14 bl1 blb1 0 vdd 0 kr_bitcell
xc1_15 bl1 blb1 0 vdd 0 kr_bitcell
cbl1 bl1 0 5f
cblb1 blb1 0 5f
xdummy1_0 vdd bld1_0 blbd1_0 vdd kr_precharge
cbld1_0 bld1_0 0 5f
cblbd1_0 blbd1_0 0 5f
xdummy1_1 vdd bld1_1 blbd1_1 vdd kr_precharge
cbld1_1 bld1_1 0 5f
cblbd1_1 blbd1_1 0 5f
xdummy1_2 vdd bld1_2 blbd1_2 vdd kr_precharge
cbld1_2 bld1_2 0 5f
cblbd1_2 blbd1_2 0 5f
xprecharge1 vdd bl1 blb1 vdd kr_precharge
xdlprecharge1 vdd dl1 dlb1 vdd kr_precharge
xmux1 bld1_0 blbd1_0 bld1_1 blbd1_1 bld1_2 blbd1_2 bl1 blb1 dl1 dlb1 csel0 csel1 csel2 csel3 vdd 0 kr_colmux
xwrite1 rdin1 wde dl1 dlb1 vdd 0 kr_write_driver
vbl1 bl1_source 0 {vdd-0.05}
vblb1 blb1_source 0 {vdd-0.05}
rbl1 bl1_source bl1 5k
rblb1 blb1_source blb1 5k
xslice1 dl1 dlb1 test_in_p test_in_n cut1 inj1 obs4 obs5 obs6 obs7 0 bus sae dout1 vdd 0 kr_sense_slice
xload1 dout1 0 0 vbench vbench dout1_load sky130_fd_sc_hd__buf_2
cdout1 dout1 0 10f

* SLICE 2 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench.
xc2_0 bl2 blb2 0 vdd 0 kr_bitcell
xc2_1 bl2 blb2 0 vdd 0 kr_bitcell
xc2_2 bl2 blb2 0 vdd 0 kr_bitcell
xc2_3 bl2 blb2 0 vdd 0 kr_bitcell
xc2_4 bl2 blb2 0 vdd 0 kr_bitcell
xc2_5 bl2 blb2 0 vdd 0 kr_bitcell
xc2_6 bl2 blb2 0 vdd 0 kr_bitcell
xc2_7 bl2 blb2 0 vdd 0 kr_bitcell
xc2_8 bl2 blb2 0 vdd 0 kr_bitcell
xc2_9 bl2 blb2 0 vdd 0 kr_bitcell
xc2_10 bl2 blb2 0 vdd 0 kr_bitcell
xc2_11 bl2 blb2 0 vdd 0 kr_bitcell
xc2_12 bl2 blb2 0 vdd 0 kr_bitcell
xc2_13 bl2 blb2 0 vdd 0 kr_bitcell
xc2_14 bl2 blb2 0 vdd 0 kr_bitcell
xc2_15 bl2 blb2 0 vdd 0 kr_bitcell
cbl2 bl2 0 5f
cblb2 blb2 0 5f
xdummy2_0 vdd bld2_0 blbd2_0 vdd kr_precharge
cbld2_0 bld2_0 0 5f
cblbd2_0 blbd2_0 0 5f
xdummy2_1 vdd bld2_1 blbd2_1 vdd kr_precharge
cbld2_1 bld2_1 0 5f
cblbd2_1 blbd2_1 0 5f
xdummy2_2 vdd bld2_2 blbd2_2 vdd kr_precharge
cbld2_2 bld2_2 0 5f
cblbd2_2 blbd2_2 0 5f
xprecharge2 vdd bl2 blb2 vdd kr_precharge
xdlprecharge2 vdd dl2 dlb2 vdd kr_precharge
xmux2 bld2_0 blbd2_0 bld2_1 blbd2_1 bld2_2 blbd2_2 bl2 blb2 dl2 dlb2 csel0 csel1 csel2 csel3 vdd 0 kr_colmux
xwrite2 rdin2 wde dl2 dlb2 vdd 0 kr_write_driver
vbl2 bl2_source 0 {vdd-0.05}
vblb2 blb2_source 0 {vdd-0.05}
rbl2 bl2_source bl2 5k
rblb2 blb2_source blb2 5k
xslice2 dl2 dlb2 test_in_p test_in_n cut2 inj2 obs8 obs9 obs10 obs11 0 bus sae dout2 vdd 0 kr_sense_slice
xload2 dout2 0 0 vbench vbench dout2_load sky130_fd_sc_hd__buf_2
cdout2 dout2 0 10f

* SLICE 3 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench.
xc3_0 bl3 blb3 0 vdd 0 kr_bitcell
xc3_1 bl3 blb3 0 vdd 0 kr_bitcell
xc3_2 bl3 blb3 0 vdd 0 kr_bitcell
xc3_3 bl3 blb3 0 vdd 0 kr_bitcell
xc3_4 bl3 blb3 0 vdd 0 kr_bitcell
xc3_5 bl3 blb3 0 vdd 0 kr_bitcell
xc3_6 bl3 blb3 0 vdd 0 kr_bitcell
xc3_7 bl3 blb3 0 vdd 0 kr_bitcell
xc3_8 bl3 blb3 0 vdd 0 kr_bitcell
xc3_9 bl3 blb3 0 vdd 0 kr_bitcell
xc3_10 bl3 blb3 0 vdd 0 kr_bitcell
xc3_11 bl3 blb3 0 vdd 0 kr_bitcell
xc3_12 bl3 blb3 0 vdd 0 kr_bitcell
xc3_13 bl3 blb3 0 vdd 0 kr_bitcell
xc3_14 bl3 blb3 0 vdd 0 kr_bitcell
xc3_15 bl3 blb3 0 vdd 0 kr_bitcell
cbl3 bl3 0 5f
cblb3 blb3 0 5f
xdummy3_0 vdd bld3_0 blbd3_0 vdd kr_precharge
cbld3_0 bld3_0 0 5f
cblbd3_0 blbd3_0 0 5f
xdummy3_1 vdd bld3_1 blbd3_1 vdd kr_precharge
cbld3_1 bld3_1 0 5f
cblbd3_1 blbd3_1 0 5f
xdummy3_2 vdd bld3_2 blbd3_2 vdd kr_precharge
cbld3_2 bld3_2 0 5f
cblbd3_2 blbd3_2 0 5f
xprecharge3 vdd bl3 blb3 vdd kr_precharge
xdlprecharge3 vdd dl3 dlb3 vdd kr_precharge
xmux3 bld3_0 blbd3_0 bld3_1 blbd3_1 bld3_2 blbd3_2 bl3 blb3 dl3 dlb3 csel0 csel1 csel2 csel3 vdd 0 kr_colmux
xwrite3 rdin3 wde dl3 dlb3 vdd 0 kr_write_driver
vbl3 bl3_source 0 {vdd-0.05}
vblb3 blb3_source 0 {vdd-0.05}
rbl3 bl3_source bl3 5k
rblb3 blb3_source blb3 5k
xslice3 dl3 dlb3 test_in_p test_in_n cut3 inj3 obs12 obs13 obs14 obs15 0 bus sae dout3 vdd 0 kr_sense_slice
xload3 dout3 0 0 vbench vbench dout3_load sky130_fd_sc_hd__buf_2
cdout3 dout3 0 10f

* BACKGROUND
* the critical cell holds a zero and the other fifteen a one
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc0_2.q)={vdd} v(xc0_2.qb)=0
.ic v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0
.ic v(xc0_6.q)={vdd} v(xc0_6.qb)=0
.ic v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0
.ic v(xc0_10.q)={vdd} v(xc0_10.qb)=0
.ic v(xc0_11.q)={vdd} v(xc0_11.qb)=0
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0
.ic v(xc0_14.q)={vdd} v(xc0_14.qb)=0
.ic v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0
.ic v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0
.ic v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0
.ic v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)=0
.ic v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0
.ic v(xc1_11.q)={vdd} v(xc1_11.qb)=0
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)=0
.ic v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0
.ic v(xc1_15.q)=0 v(xc1_15.qb)={vdd}
.ic v(xc2_0.q)={vdd} v(xc2_0.qb)=0
.ic v(xc2_1.q)={vdd} v(xc2_1.qb)=0
.ic v(xc2_2.q)={vdd} v(xc2_2.qb)=0
.ic v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc2_4.q)={vdd} v(xc2_4.qb)=0
.ic v(xc2_5.q)={vdd} v(xc2_5.qb)=0
.ic v(xc2_6.q)={vdd} v(xc2_6.qb)=0
.ic v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc2_8.q)={vdd} v(xc2_8.qb)=0
.ic v(xc2_9.q)={vdd} v(xc2_9.qb)=0
.ic v(xc2_10.q)={vdd} v(xc2_10.qb)=0
.ic v(xc2_11.q)={vdd} v(xc2_11.qb)=0
.ic v(xc2_12.q)={vdd} v(xc2_12.qb)=0
.ic v(xc2_13.q)={vdd} v(xc2_13.qb)=0
.ic v(xc2_14.q)={vdd} v(xc2_14.qb)=0
.ic v(xc2_15.q)=0 v(xc2_15.qb)={vdd}
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc3_1.q)={vdd} v(xc3_1.qb)=0
.ic v(xc3_2.q)={vdd} v(xc3_2.qb)=0
.ic v(xc3_3.q)={vdd} v(xc3_3.qb)=0
.ic v(xc3_4.q)={vdd} v(xc3_4.qb)=0
.ic v(xc3_5.q)={vdd} v(xc3_5.qb)=0
.ic v(xc3_6.q)={vdd} v(xc3_6.qb)=0
.ic v(xc3_7.q)={vdd} v(xc3_7.qb)=0
.ic v(xc3_8.q)={vdd} v(xc3_8.qb)=0
.ic v(xc3_9.q)={vdd} v(xc3_9.qb)=0
.ic v(xc3_10.q)={vdd} v(xc3_10.qb)=0
.ic v(xc3_11.q)={vdd} v(xc3_11.qb)=0
.ic v(xc3_12.q)={vdd} v(xc3_12.qb)=0
.ic v(xc3_13.q)={vdd} v(xc3_13.qb)=0
.ic v(xc3_14.q)={vdd} v(xc3_14.qb)=0
.ic v(xc3_15.q)=0 v(xc3_15.qb)={vdd}

.save v(tso) v(dout0) v(dout1) v(dout2) v(dout3)
.tran 1n 20u
.control
set num_threads=1
.endc
.end
