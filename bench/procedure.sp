Kilrow offset procedure, four slices on their critical columns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/build/logic/kr_test_chain.spice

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
* The test chain is the only logic that moves here. The registered read
* controls are held at a read of column address 3, which the input
* registers give after the first clock edge.
xchain test_en tclk tsi obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 obs9 obs10 obs11 obs12 obs13 obs14 obs15 cut0 cut1 cut2 cut3 inj0 inj1 inj2 inj3 park tso vdd 0 kr_test_chain
vrwe rwe 0 0
vcsel csel3 0 {vdd}
vcsel_off csel_off 0 0
vrdin rdin 0 0
xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing

* TEST BUS
* followers stay unbiased, the bus is parked by the logic
xbus bus park 0 kr_test_bus

* SLICE 0 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench. With every wordline
* low a cell is its two pass devices on the bitlines, so the column is
* those devices on inner nodes at the stored levels.
xp0_0_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_0_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_1_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_1_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_2_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_2_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_3_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_3_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_4_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_4_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_5_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_5_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_6_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_6_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_7_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_7_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_8_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_8_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_9_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_9_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_10_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_10_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_11_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_11_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_12_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_12_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_13_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_13_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_14_l bl0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_14_r blb0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_15_l bl0 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp0_15_r blb0 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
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
xmux0 bld0_0 blbd0_0 bld0_1 blbd0_1 bld0_2 blbd0_2 bl0 blb0 dl0 dlb0 csel_off csel_off csel_off csel3 vdd 0 kr_colmux
xwrite0 rdin wde dl0 dlb0 vdd 0 kr_write_driver
vbl0 bl0_source 0 {vdd-0.05}
vblb0 blb0_source 0 {vdd-0.05}
rbl0 bl0_source bl0 5k
rblb0 blb0_source blb0 5k
xslice0 dl0 dlb0 test_in_p test_in_n cut0 inj0 obs0 obs1 obs2 obs3 0 bus sae dout0 vdd 0 kr_sense_slice
xload0 dout0 0 0 vbench vbench dout0_load sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f

* SLICE 1 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench. With every wordline
* low a cell is its two pass devices on the bitlines, so the column is
* those devices on inner nodes at the stored levels.
xp1_0_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_0_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_1_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_1_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_2_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_2_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_3_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_3_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_4_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_4_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_5_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_5_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_6_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_6_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_7_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_7_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_8_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_8_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_9_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_9_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_10_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_10_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_11_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_11_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_12_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_12_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_13_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_13_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_14_l bl1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_14_r blb1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_15_l bl1 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp1_15_r blb1 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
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
xmux1 bld1_0 blbd1_0 bld1_1 blbd1_1 bld1_2 blbd1_2 bl1 blb1 dl1 dlb1 csel_off csel_off csel_off csel3 vdd 0 kr_colmux
xwrite1 rdin wde dl1 dlb1 vdd 0 kr_write_driver
vbl1 bl1_source 0 {vdd-0.05}
vblb1 blb1_source 0 {vdd-0.05}
rbl1 bl1_source bl1 5k
rblb1 blb1_source blb1 5k
xslice1 dl1 dlb1 test_in_p test_in_n cut1 inj1 obs4 obs5 obs6 obs7 0 bus sae dout1 vdd 0 kr_sense_slice
xload1 dout1 0 0 vbench vbench dout1_load sky130_fd_sc_hd__buf_2
cdout1 dout1 0 10f

* SLICE 2 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench. With every wordline
* low a cell is its two pass devices on the bitlines, so the column is
* those devices on inner nodes at the stored levels.
xp2_0_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_0_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_1_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_1_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_2_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_2_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_3_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_3_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_4_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_4_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_5_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_5_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_6_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_6_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_7_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_7_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_8_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_8_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_9_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_9_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_10_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_10_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_11_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_11_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_12_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_12_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_13_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_13_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_14_l bl2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_14_r blb2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_15_l bl2 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp2_15_r blb2 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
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
xmux2 bld2_0 blbd2_0 bld2_1 blbd2_1 bld2_2 blbd2_2 bl2 blb2 dl2 dlb2 csel_off csel_off csel_off csel3 vdd 0 kr_colmux
xwrite2 rdin wde dl2 dlb2 vdd 0 kr_write_driver
vbl2 bl2_source 0 {vdd-0.05}
vblb2 blb2_source 0 {vdd-0.05}
rbl2 bl2_source bl2 5k
rblb2 blb2_source blb2 5k
xslice2 dl2 dlb2 test_in_p test_in_n cut2 inj2 obs8 obs9 obs10 obs11 0 bus sae dout2 vdd 0 kr_sense_slice
xload2 dout2 0 0 vbench vbench dout2_load sky130_fd_sc_hd__buf_2
cdout2 dout2 0 10f

* SLICE 3 AND ITS CRITICAL COLUMN
* Wordlines low, bitline precharge held off: the bench sources set the
* bitlines through 5 kOhm, as in the offset bench. With every wordline
* low a cell is its two pass devices on the bitlines, so the column is
* those devices on inner nodes at the stored levels.
xp3_0_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_0_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_1_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_1_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_2_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_2_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_3_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_3_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_4_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_4_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_5_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_5_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_6_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_6_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_7_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_7_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_8_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_8_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_9_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_9_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_10_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_10_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_11_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_11_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_12_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_12_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_13_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_13_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_14_l bl3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_14_r blb3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_15_l bl3 0 0 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xp3_15_r blb3 0 vdd 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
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
xmux3 bld3_0 blbd3_0 bld3_1 blbd3_1 bld3_2 blbd3_2 bl3 blb3 dl3 dlb3 csel_off csel_off csel_off csel3 vdd 0 kr_colmux
xwrite3 rdin wde dl3 dlb3 vdd 0 kr_write_driver
vbl3 bl3_source 0 {vdd-0.05}
vblb3 blb3_source 0 {vdd-0.05}
rbl3 bl3_source bl3 5k
rblb3 blb3_source blb3 5k
xslice3 dl3 dlb3 test_in_p test_in_n cut3 inj3 obs12 obs13 obs14 obs15 0 bus sae dout3 vdd 0 kr_sense_slice
xload3 dout3 0 0 vbench vbench dout3_load sky130_fd_sc_hd__buf_2
cdout3 dout3 0 10f

.save v(tso) v(dout0) v(dout1) v(dout2) v(dout3)
.tran 10n 20u
.control
set num_threads=1
.endc
.end
