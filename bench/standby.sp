Kilrow mission-mode standby current
* Every one of the 256 cells is a full cell here, so the latch leakage of the
* whole array is counted.
.include $ROOT/spice/kr_array_full.spice
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/spice/kr_macro.spice
.include $ROOT/build/logic/kr_logic.spice
.csparam vddc={vdd}
.csparam vdd5c={vdd5}

* SUPPLIES
varray vdd_array 0 {vdd}
vperiphery vdd_periphery 0 {vdd}
vsense vdd_sense 0 {vdd}
vlogic vdd_logic 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vbench vbench 0 {vdd}

* STIMULUS
* two accesses, then the clock stays low
vclk clk_source 0 pwl(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0)
xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
va0 a0_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
va1 a1_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
va2 a2_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
va3 a3_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
va4 a4_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa4 a4_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
va5 a5_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xa5 a5_source 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd})
xwe we_source 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vdin0 din0_source 0 pwl(0 {0*vdd} 30n {0*vdd} 30.1n {0*vdd})
xdin0 din0_source 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
vdin1 din1_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xdin1 din1_source 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
vdin2 din2_source 0 pwl(0 {0*vdd} 30n {0*vdd} 30.1n {0*vdd})
xdin2 din2_source 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
vdin3 din3_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd})
xdin3 din3_source 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* MISSION-MODE TEST PINS
* each has its own source, so its current is counted
vtest_en test_en 0 0
vtclk tclk 0 0
vtsi tsi 0 0
vtest_in_p test_in_p_source 0 0
vtest_in_n test_in_n_source 0 0
rtest_in_p test_in_p_source test_in_p 50
rtest_in_n test_in_n_source test_in_n 50
ctest_in_p test_in_p 0 2p
ctest_in_n test_in_n 0 2p
vibias ibias_source 0 0
ribias ibias_source ibias 1k
ctest_out test_out 0 5p

* MACRO
xmacro clk we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 test_en tclk tsi tso test_in_p test_in_n test_out ibias vdd5 vdd_array vdd_periphery vdd_sense vdd_logic 0 kr_macro
xload0 dout0 0 0 vbench vbench dout0_load sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f
xload1 dout1 0 0 vbench vbench dout1_load sky130_fd_sc_hd__buf_2
cdout1 dout1 0 10f
xload2 dout2 0 0 vbench vbench dout2_load sky130_fd_sc_hd__buf_2
cdout2 dout2 0 10f
xload3 dout3 0 0 vbench vbench dout3_load sky130_fd_sc_hd__buf_2
cdout3 dout3 0 10f

* BACKGROUND
.ic v(xmacro.xarray.xc0_0.q)=0 v(xmacro.xarray.xc0_0.qb)={vdd} v(xmacro.xarray.xc0_1.q)=0 v(xmacro.xarray.xc0_1.qb)={vdd} v(xmacro.xarray.xc0_2.q)=0 v(xmacro.xarray.xc0_2.qb)={vdd} v(xmacro.xarray.xc0_3.q)=0 v(xmacro.xarray.xc0_3.qb)={vdd}
.ic v(xmacro.xarray.xc0_4.q)=0 v(xmacro.xarray.xc0_4.qb)={vdd} v(xmacro.xarray.xc0_5.q)=0 v(xmacro.xarray.xc0_5.qb)={vdd} v(xmacro.xarray.xc0_6.q)=0 v(xmacro.xarray.xc0_6.qb)={vdd} v(xmacro.xarray.xc0_7.q)=0 v(xmacro.xarray.xc0_7.qb)={vdd}
.ic v(xmacro.xarray.xc0_8.q)=0 v(xmacro.xarray.xc0_8.qb)={vdd} v(xmacro.xarray.xc0_9.q)=0 v(xmacro.xarray.xc0_9.qb)={vdd} v(xmacro.xarray.xc0_10.q)=0 v(xmacro.xarray.xc0_10.qb)={vdd} v(xmacro.xarray.xc0_11.q)=0 v(xmacro.xarray.xc0_11.qb)={vdd}
.ic v(xmacro.xarray.xc0_12.q)=0 v(xmacro.xarray.xc0_12.qb)={vdd} v(xmacro.xarray.xc0_13.q)=0 v(xmacro.xarray.xc0_13.qb)={vdd} v(xmacro.xarray.xc0_14.q)=0 v(xmacro.xarray.xc0_14.qb)={vdd} v(xmacro.xarray.xc0_15.q)=0 v(xmacro.xarray.xc0_15.qb)={vdd}
.ic v(xmacro.xarray.xc1_0.q)=0 v(xmacro.xarray.xc1_0.qb)={vdd} v(xmacro.xarray.xc1_1.q)=0 v(xmacro.xarray.xc1_1.qb)={vdd} v(xmacro.xarray.xc1_2.q)=0 v(xmacro.xarray.xc1_2.qb)={vdd} v(xmacro.xarray.xc1_3.q)=0 v(xmacro.xarray.xc1_3.qb)={vdd}
.ic v(xmacro.xarray.xc1_4.q)=0 v(xmacro.xarray.xc1_4.qb)={vdd} v(xmacro.xarray.xc1_5.q)=0 v(xmacro.xarray.xc1_5.qb)={vdd} v(xmacro.xarray.xc1_6.q)=0 v(xmacro.xarray.xc1_6.qb)={vdd} v(xmacro.xarray.xc1_7.q)=0 v(xmacro.xarray.xc1_7.qb)={vdd}
.ic v(xmacro.xarray.xc1_8.q)=0 v(xmacro.xarray.xc1_8.qb)={vdd} v(xmacro.xarray.xc1_9.q)=0 v(xmacro.xarray.xc1_9.qb)={vdd} v(xmacro.xarray.xc1_10.q)=0 v(xmacro.xarray.xc1_10.qb)={vdd} v(xmacro.xarray.xc1_11.q)=0 v(xmacro.xarray.xc1_11.qb)={vdd}
.ic v(xmacro.xarray.xc1_12.q)=0 v(xmacro.xarray.xc1_12.qb)={vdd} v(xmacro.xarray.xc1_13.q)=0 v(xmacro.xarray.xc1_13.qb)={vdd} v(xmacro.xarray.xc1_14.q)=0 v(xmacro.xarray.xc1_14.qb)={vdd} v(xmacro.xarray.xc1_15.q)=0 v(xmacro.xarray.xc1_15.qb)={vdd}
.ic v(xmacro.xarray.xc2_0.q)=0 v(xmacro.xarray.xc2_0.qb)={vdd} v(xmacro.xarray.xc2_1.q)=0 v(xmacro.xarray.xc2_1.qb)={vdd} v(xmacro.xarray.xc2_2.q)=0 v(xmacro.xarray.xc2_2.qb)={vdd} v(xmacro.xarray.xc2_3.q)=0 v(xmacro.xarray.xc2_3.qb)={vdd}
.ic v(xmacro.xarray.xc2_4.q)=0 v(xmacro.xarray.xc2_4.qb)={vdd} v(xmacro.xarray.xc2_5.q)=0 v(xmacro.xarray.xc2_5.qb)={vdd} v(xmacro.xarray.xc2_6.q)=0 v(xmacro.xarray.xc2_6.qb)={vdd} v(xmacro.xarray.xc2_7.q)=0 v(xmacro.xarray.xc2_7.qb)={vdd}
.ic v(xmacro.xarray.xc2_8.q)=0 v(xmacro.xarray.xc2_8.qb)={vdd} v(xmacro.xarray.xc2_9.q)=0 v(xmacro.xarray.xc2_9.qb)={vdd} v(xmacro.xarray.xc2_10.q)=0 v(xmacro.xarray.xc2_10.qb)={vdd} v(xmacro.xarray.xc2_11.q)=0 v(xmacro.xarray.xc2_11.qb)={vdd}
.ic v(xmacro.xarray.xc2_12.q)=0 v(xmacro.xarray.xc2_12.qb)={vdd} v(xmacro.xarray.xc2_13.q)=0 v(xmacro.xarray.xc2_13.qb)={vdd} v(xmacro.xarray.xc2_14.q)=0 v(xmacro.xarray.xc2_14.qb)={vdd} v(xmacro.xarray.xc2_15.q)=0 v(xmacro.xarray.xc2_15.qb)={vdd}
.ic v(xmacro.xarray.xc3_0.q)=0 v(xmacro.xarray.xc3_0.qb)={vdd} v(xmacro.xarray.xc3_1.q)=0 v(xmacro.xarray.xc3_1.qb)={vdd} v(xmacro.xarray.xc3_2.q)=0 v(xmacro.xarray.xc3_2.qb)={vdd} v(xmacro.xarray.xc3_3.q)=0 v(xmacro.xarray.xc3_3.qb)={vdd}
.ic v(xmacro.xarray.xc3_4.q)=0 v(xmacro.xarray.xc3_4.qb)={vdd} v(xmacro.xarray.xc3_5.q)=0 v(xmacro.xarray.xc3_5.qb)={vdd} v(xmacro.xarray.xc3_6.q)=0 v(xmacro.xarray.xc3_6.qb)={vdd} v(xmacro.xarray.xc3_7.q)=0 v(xmacro.xarray.xc3_7.qb)={vdd}
.ic v(xmacro.xarray.xc3_8.q)=0 v(xmacro.xarray.xc3_8.qb)={vdd} v(xmacro.xarray.xc3_9.q)=0 v(xmacro.xarray.xc3_9.qb)={vdd} v(xmacro.xarray.xc3_10.q)=0 v(xmacro.xarray.xc3_10.qb)={vdd} v(xmacro.xarray.xc3_11.q)=0 v(xmacro.xarray.xc3_11.qb)={vdd}
.ic v(xmacro.xarray.xc3_12.q)=0 v(xmacro.xarray.xc3_12.qb)={vdd} v(xmacro.xarray.xc3_13.q)=0 v(xmacro.xarray.xc3_13.qb)={vdd} v(xmacro.xarray.xc3_14.q)=0 v(xmacro.xarray.xc3_14.qb)={vdd} v(xmacro.xarray.xc3_15.q)=0 v(xmacro.xarray.xc3_15.qb)={vdd}
.ic v(xmacro.xarray.xc4_0.q)=0 v(xmacro.xarray.xc4_0.qb)={vdd} v(xmacro.xarray.xc4_1.q)=0 v(xmacro.xarray.xc4_1.qb)={vdd} v(xmacro.xarray.xc4_2.q)=0 v(xmacro.xarray.xc4_2.qb)={vdd} v(xmacro.xarray.xc4_3.q)=0 v(xmacro.xarray.xc4_3.qb)={vdd}
.ic v(xmacro.xarray.xc4_4.q)=0 v(xmacro.xarray.xc4_4.qb)={vdd} v(xmacro.xarray.xc4_5.q)=0 v(xmacro.xarray.xc4_5.qb)={vdd} v(xmacro.xarray.xc4_6.q)=0 v(xmacro.xarray.xc4_6.qb)={vdd} v(xmacro.xarray.xc4_7.q)=0 v(xmacro.xarray.xc4_7.qb)={vdd}
.ic v(xmacro.xarray.xc4_8.q)=0 v(xmacro.xarray.xc4_8.qb)={vdd} v(xmacro.xarray.xc4_9.q)=0 v(xmacro.xarray.xc4_9.qb)={vdd} v(xmacro.xarray.xc4_10.q)=0 v(xmacro.xarray.xc4_10.qb)={vdd} v(xmacro.xarray.xc4_11.q)=0 v(xmacro.xarray.xc4_11.qb)={vdd}
.ic v(xmacro.xarray.xc4_12.q)=0 v(xmacro.xarray.xc4_12.qb)={vdd} v(xmacro.xarray.xc4_13.q)=0 v(xmacro.xarray.xc4_13.qb)={vdd} v(xmacro.xarray.xc4_14.q)=0 v(xmacro.xarray.xc4_14.qb)={vdd} v(xmacro.xarray.xc4_15.q)=0 v(xmacro.xarray.xc4_15.qb)={vdd}
.ic v(xmacro.xarray.xc5_0.q)=0 v(xmacro.xarray.xc5_0.qb)={vdd} v(xmacro.xarray.xc5_1.q)=0 v(xmacro.xarray.xc5_1.qb)={vdd} v(xmacro.xarray.xc5_2.q)=0 v(xmacro.xarray.xc5_2.qb)={vdd} v(xmacro.xarray.xc5_3.q)=0 v(xmacro.xarray.xc5_3.qb)={vdd}
.ic v(xmacro.xarray.xc5_4.q)=0 v(xmacro.xarray.xc5_4.qb)={vdd} v(xmacro.xarray.xc5_5.q)=0 v(xmacro.xarray.xc5_5.qb)={vdd} v(xmacro.xarray.xc5_6.q)=0 v(xmacro.xarray.xc5_6.qb)={vdd} v(xmacro.xarray.xc5_7.q)=0 v(xmacro.xarray.xc5_7.qb)={vdd}
.ic v(xmacro.xarray.xc5_8.q)=0 v(xmacro.xarray.xc5_8.qb)={vdd} v(xmacro.xarray.xc5_9.q)=0 v(xmacro.xarray.xc5_9.qb)={vdd} v(xmacro.xarray.xc5_10.q)=0 v(xmacro.xarray.xc5_10.qb)={vdd} v(xmacro.xarray.xc5_11.q)=0 v(xmacro.xarray.xc5_11.qb)={vdd}
.ic v(xmacro.xarray.xc5_12.q)=0 v(xmacro.xarray.xc5_12.qb)={vdd} v(xmacro.xarray.xc5_13.q)=0 v(xmacro.xarray.xc5_13.qb)={vdd} v(xmacro.xarray.xc5_14.q)=0 v(xmacro.xarray.xc5_14.qb)={vdd} v(xmacro.xarray.xc5_15.q)=0 v(xmacro.xarray.xc5_15.qb)={vdd}
.ic v(xmacro.xarray.xc6_0.q)=0 v(xmacro.xarray.xc6_0.qb)={vdd} v(xmacro.xarray.xc6_1.q)=0 v(xmacro.xarray.xc6_1.qb)={vdd} v(xmacro.xarray.xc6_2.q)=0 v(xmacro.xarray.xc6_2.qb)={vdd} v(xmacro.xarray.xc6_3.q)=0 v(xmacro.xarray.xc6_3.qb)={vdd}
.ic v(xmacro.xarray.xc6_4.q)=0 v(xmacro.xarray.xc6_4.qb)={vdd} v(xmacro.xarray.xc6_5.q)=0 v(xmacro.xarray.xc6_5.qb)={vdd} v(xmacro.xarray.xc6_6.q)=0 v(xmacro.xarray.xc6_6.qb)={vdd} v(xmacro.xarray.xc6_7.q)=0 v(xmacro.xarray.xc6_7.qb)={vdd}
.ic v(xmacro.xarray.xc6_8.q)=0 v(xmacro.xarray.xc6_8.qb)={vdd} v(xmacro.xarray.xc6_9.q)=0 v(xmacro.xarray.xc6_9.qb)={vdd} v(xmacro.xarray.xc6_10.q)=0 v(xmacro.xarray.xc6_10.qb)={vdd} v(xmacro.xarray.xc6_11.q)=0 v(xmacro.xarray.xc6_11.qb)={vdd}
.ic v(xmacro.xarray.xc6_12.q)=0 v(xmacro.xarray.xc6_12.qb)={vdd} v(xmacro.xarray.xc6_13.q)=0 v(xmacro.xarray.xc6_13.qb)={vdd} v(xmacro.xarray.xc6_14.q)=0 v(xmacro.xarray.xc6_14.qb)={vdd} v(xmacro.xarray.xc6_15.q)=0 v(xmacro.xarray.xc6_15.qb)={vdd}
.ic v(xmacro.xarray.xc7_0.q)=0 v(xmacro.xarray.xc7_0.qb)={vdd} v(xmacro.xarray.xc7_1.q)=0 v(xmacro.xarray.xc7_1.qb)={vdd} v(xmacro.xarray.xc7_2.q)=0 v(xmacro.xarray.xc7_2.qb)={vdd} v(xmacro.xarray.xc7_3.q)=0 v(xmacro.xarray.xc7_3.qb)={vdd}
.ic v(xmacro.xarray.xc7_4.q)=0 v(xmacro.xarray.xc7_4.qb)={vdd} v(xmacro.xarray.xc7_5.q)=0 v(xmacro.xarray.xc7_5.qb)={vdd} v(xmacro.xarray.xc7_6.q)=0 v(xmacro.xarray.xc7_6.qb)={vdd} v(xmacro.xarray.xc7_7.q)=0 v(xmacro.xarray.xc7_7.qb)={vdd}
.ic v(xmacro.xarray.xc7_8.q)=0 v(xmacro.xarray.xc7_8.qb)={vdd} v(xmacro.xarray.xc7_9.q)=0 v(xmacro.xarray.xc7_9.qb)={vdd} v(xmacro.xarray.xc7_10.q)=0 v(xmacro.xarray.xc7_10.qb)={vdd} v(xmacro.xarray.xc7_11.q)=0 v(xmacro.xarray.xc7_11.qb)={vdd}
.ic v(xmacro.xarray.xc7_12.q)=0 v(xmacro.xarray.xc7_12.qb)={vdd} v(xmacro.xarray.xc7_13.q)=0 v(xmacro.xarray.xc7_13.qb)={vdd} v(xmacro.xarray.xc7_14.q)=0 v(xmacro.xarray.xc7_14.qb)={vdd} v(xmacro.xarray.xc7_15.q)=0 v(xmacro.xarray.xc7_15.qb)={vdd}
.ic v(xmacro.xarray.xc8_0.q)=0 v(xmacro.xarray.xc8_0.qb)={vdd} v(xmacro.xarray.xc8_1.q)=0 v(xmacro.xarray.xc8_1.qb)={vdd} v(xmacro.xarray.xc8_2.q)=0 v(xmacro.xarray.xc8_2.qb)={vdd} v(xmacro.xarray.xc8_3.q)=0 v(xmacro.xarray.xc8_3.qb)={vdd}
.ic v(xmacro.xarray.xc8_4.q)=0 v(xmacro.xarray.xc8_4.qb)={vdd} v(xmacro.xarray.xc8_5.q)=0 v(xmacro.xarray.xc8_5.qb)={vdd} v(xmacro.xarray.xc8_6.q)=0 v(xmacro.xarray.xc8_6.qb)={vdd} v(xmacro.xarray.xc8_7.q)=0 v(xmacro.xarray.xc8_7.qb)={vdd}
.ic v(xmacro.xarray.xc8_8.q)=0 v(xmacro.xarray.xc8_8.qb)={vdd} v(xmacro.xarray.xc8_9.q)=0 v(xmacro.xarray.xc8_9.qb)={vdd} v(xmacro.xarray.xc8_10.q)=0 v(xmacro.xarray.xc8_10.qb)={vdd} v(xmacro.xarray.xc8_11.q)=0 v(xmacro.xarray.xc8_11.qb)={vdd}
.ic v(xmacro.xarray.xc8_12.q)=0 v(xmacro.xarray.xc8_12.qb)={vdd} v(xmacro.xarray.xc8_13.q)=0 v(xmacro.xarray.xc8_13.qb)={vdd} v(xmacro.xarray.xc8_14.q)=0 v(xmacro.xarray.xc8_14.qb)={vdd} v(xmacro.xarray.xc8_15.q)=0 v(xmacro.xarray.xc8_15.qb)={vdd}
.ic v(xmacro.xarray.xc9_0.q)=0 v(xmacro.xarray.xc9_0.qb)={vdd} v(xmacro.xarray.xc9_1.q)=0 v(xmacro.xarray.xc9_1.qb)={vdd} v(xmacro.xarray.xc9_2.q)=0 v(xmacro.xarray.xc9_2.qb)={vdd} v(xmacro.xarray.xc9_3.q)=0 v(xmacro.xarray.xc9_3.qb)={vdd}
.ic v(xmacro.xarray.xc9_4.q)=0 v(xmacro.xarray.xc9_4.qb)={vdd} v(xmacro.xarray.xc9_5.q)=0 v(xmacro.xarray.xc9_5.qb)={vdd} v(xmacro.xarray.xc9_6.q)=0 v(xmacro.xarray.xc9_6.qb)={vdd} v(xmacro.xarray.xc9_7.q)=0 v(xmacro.xarray.xc9_7.qb)={vdd}
.ic v(xmacro.xarray.xc9_8.q)=0 v(xmacro.xarray.xc9_8.qb)={vdd} v(xmacro.xarray.xc9_9.q)=0 v(xmacro.xarray.xc9_9.qb)={vdd} v(xmacro.xarray.xc9_10.q)=0 v(xmacro.xarray.xc9_10.qb)={vdd} v(xmacro.xarray.xc9_11.q)=0 v(xmacro.xarray.xc9_11.qb)={vdd}
.ic v(xmacro.xarray.xc9_12.q)=0 v(xmacro.xarray.xc9_12.qb)={vdd} v(xmacro.xarray.xc9_13.q)=0 v(xmacro.xarray.xc9_13.qb)={vdd} v(xmacro.xarray.xc9_14.q)=0 v(xmacro.xarray.xc9_14.qb)={vdd} v(xmacro.xarray.xc9_15.q)=0 v(xmacro.xarray.xc9_15.qb)={vdd}
.ic v(xmacro.xarray.xc10_0.q)=0 v(xmacro.xarray.xc10_0.qb)={vdd} v(xmacro.xarray.xc10_1.q)=0 v(xmacro.xarray.xc10_1.qb)={vdd} v(xmacro.xarray.xc10_2.q)=0 v(xmacro.xarray.xc10_2.qb)={vdd} v(xmacro.xarray.xc10_3.q)=0 v(xmacro.xarray.xc10_3.qb)={vdd}
.ic v(xmacro.xarray.xc10_4.q)=0 v(xmacro.xarray.xc10_4.qb)={vdd} v(xmacro.xarray.xc10_5.q)=0 v(xmacro.xarray.xc10_5.qb)={vdd} v(xmacro.xarray.xc10_6.q)=0 v(xmacro.xarray.xc10_6.qb)={vdd} v(xmacro.xarray.xc10_7.q)=0 v(xmacro.xarray.xc10_7.qb)={vdd}
.ic v(xmacro.xarray.xc10_8.q)=0 v(xmacro.xarray.xc10_8.qb)={vdd} v(xmacro.xarray.xc10_9.q)=0 v(xmacro.xarray.xc10_9.qb)={vdd} v(xmacro.xarray.xc10_10.q)=0 v(xmacro.xarray.xc10_10.qb)={vdd} v(xmacro.xarray.xc10_11.q)=0 v(xmacro.xarray.xc10_11.qb)={vdd}
.ic v(xmacro.xarray.xc10_12.q)=0 v(xmacro.xarray.xc10_12.qb)={vdd} v(xmacro.xarray.xc10_13.q)=0 v(xmacro.xarray.xc10_13.qb)={vdd} v(xmacro.xarray.xc10_14.q)=0 v(xmacro.xarray.xc10_14.qb)={vdd} v(xmacro.xarray.xc10_15.q)=0 v(xmacro.xarray.xc10_15.qb)={vdd}
.ic v(xmacro.xarray.xc11_0.q)=0 v(xmacro.xarray.xc11_0.qb)={vdd} v(xmacro.xarray.xc11_1.q)=0 v(xmacro.xarray.xc11_1.qb)={vdd} v(xmacro.xarray.xc11_2.q)=0 v(xmacro.xarray.xc11_2.qb)={vdd} v(xmacro.xarray.xc11_3.q)=0 v(xmacro.xarray.xc11_3.qb)={vdd}
.ic v(xmacro.xarray.xc11_4.q)=0 v(xmacro.xarray.xc11_4.qb)={vdd} v(xmacro.xarray.xc11_5.q)=0 v(xmacro.xarray.xc11_5.qb)={vdd} v(xmacro.xarray.xc11_6.q)=0 v(xmacro.xarray.xc11_6.qb)={vdd} v(xmacro.xarray.xc11_7.q)=0 v(xmacro.xarray.xc11_7.qb)={vdd}
.ic v(xmacro.xarray.xc11_8.q)=0 v(xmacro.xarray.xc11_8.qb)={vdd} v(xmacro.xarray.xc11_9.q)=0 v(xmacro.xarray.xc11_9.qb)={vdd} v(xmacro.xarray.xc11_10.q)=0 v(xmacro.xarray.xc11_10.qb)={vdd} v(xmacro.xarray.xc11_11.q)=0 v(xmacro.xarray.xc11_11.qb)={vdd}
.ic v(xmacro.xarray.xc11_12.q)=0 v(xmacro.xarray.xc11_12.qb)={vdd} v(xmacro.xarray.xc11_13.q)=0 v(xmacro.xarray.xc11_13.qb)={vdd} v(xmacro.xarray.xc11_14.q)=0 v(xmacro.xarray.xc11_14.qb)={vdd} v(xmacro.xarray.xc11_15.q)=0 v(xmacro.xarray.xc11_15.qb)={vdd}
.ic v(xmacro.xarray.xc12_0.q)=0 v(xmacro.xarray.xc12_0.qb)={vdd} v(xmacro.xarray.xc12_1.q)=0 v(xmacro.xarray.xc12_1.qb)={vdd} v(xmacro.xarray.xc12_2.q)=0 v(xmacro.xarray.xc12_2.qb)={vdd} v(xmacro.xarray.xc12_3.q)=0 v(xmacro.xarray.xc12_3.qb)={vdd}
.ic v(xmacro.xarray.xc12_4.q)=0 v(xmacro.xarray.xc12_4.qb)={vdd} v(xmacro.xarray.xc12_5.q)=0 v(xmacro.xarray.xc12_5.qb)={vdd} v(xmacro.xarray.xc12_6.q)=0 v(xmacro.xarray.xc12_6.qb)={vdd} v(xmacro.xarray.xc12_7.q)=0 v(xmacro.xarray.xc12_7.qb)={vdd}
.ic v(xmacro.xarray.xc12_8.q)=0 v(xmacro.xarray.xc12_8.qb)={vdd} v(xmacro.xarray.xc12_9.q)=0 v(xmacro.xarray.xc12_9.qb)={vdd} v(xmacro.xarray.xc12_10.q)=0 v(xmacro.xarray.xc12_10.qb)={vdd} v(xmacro.xarray.xc12_11.q)=0 v(xmacro.xarray.xc12_11.qb)={vdd}
.ic v(xmacro.xarray.xc12_12.q)=0 v(xmacro.xarray.xc12_12.qb)={vdd} v(xmacro.xarray.xc12_13.q)=0 v(xmacro.xarray.xc12_13.qb)={vdd} v(xmacro.xarray.xc12_14.q)=0 v(xmacro.xarray.xc12_14.qb)={vdd} v(xmacro.xarray.xc12_15.q)=0 v(xmacro.xarray.xc12_15.qb)={vdd}
.ic v(xmacro.xarray.xc13_0.q)=0 v(xmacro.xarray.xc13_0.qb)={vdd} v(xmacro.xarray.xc13_1.q)=0 v(xmacro.xarray.xc13_1.qb)={vdd} v(xmacro.xarray.xc13_2.q)=0 v(xmacro.xarray.xc13_2.qb)={vdd} v(xmacro.xarray.xc13_3.q)=0 v(xmacro.xarray.xc13_3.qb)={vdd}
.ic v(xmacro.xarray.xc13_4.q)=0 v(xmacro.xarray.xc13_4.qb)={vdd} v(xmacro.xarray.xc13_5.q)=0 v(xmacro.xarray.xc13_5.qb)={vdd} v(xmacro.xarray.xc13_6.q)=0 v(xmacro.xarray.xc13_6.qb)={vdd} v(xmacro.xarray.xc13_7.q)=0 v(xmacro.xarray.xc13_7.qb)={vdd}
.ic v(xmacro.xarray.xc13_8.q)=0 v(xmacro.xarray.xc13_8.qb)={vdd} v(xmacro.xarray.xc13_9.q)=0 v(xmacro.xarray.xc13_9.qb)={vdd} v(xmacro.xarray.xc13_10.q)=0 v(xmacro.xarray.xc13_10.qb)={vdd} v(xmacro.xarray.xc13_11.q)=0 v(xmacro.xarray.xc13_11.qb)={vdd}
.ic v(xmacro.xarray.xc13_12.q)=0 v(xmacro.xarray.xc13_12.qb)={vdd} v(xmacro.xarray.xc13_13.q)=0 v(xmacro.xarray.xc13_13.qb)={vdd} v(xmacro.xarray.xc13_14.q)=0 v(xmacro.xarray.xc13_14.qb)={vdd} v(xmacro.xarray.xc13_15.q)=0 v(xmacro.xarray.xc13_15.qb)={vdd}
.ic v(xmacro.xarray.xc14_0.q)=0 v(xmacro.xarray.xc14_0.qb)={vdd} v(xmacro.xarray.xc14_1.q)=0 v(xmacro.xarray.xc14_1.qb)={vdd} v(xmacro.xarray.xc14_2.q)=0 v(xmacro.xarray.xc14_2.qb)={vdd} v(xmacro.xarray.xc14_3.q)=0 v(xmacro.xarray.xc14_3.qb)={vdd}
.ic v(xmacro.xarray.xc14_4.q)=0 v(xmacro.xarray.xc14_4.qb)={vdd} v(xmacro.xarray.xc14_5.q)=0 v(xmacro.xarray.xc14_5.qb)={vdd} v(xmacro.xarray.xc14_6.q)=0 v(xmacro.xarray.xc14_6.qb)={vdd} v(xmacro.xarray.xc14_7.q)=0 v(xmacro.xarray.xc14_7.qb)={vdd}
.ic v(xmacro.xarray.xc14_8.q)=0 v(xmacro.xarray.xc14_8.qb)={vdd} v(xmacro.xarray.xc14_9.q)=0 v(xmacro.xarray.xc14_9.qb)={vdd} v(xmacro.xarray.xc14_10.q)=0 v(xmacro.xarray.xc14_10.qb)={vdd} v(xmacro.xarray.xc14_11.q)=0 v(xmacro.xarray.xc14_11.qb)={vdd}
.ic v(xmacro.xarray.xc14_12.q)=0 v(xmacro.xarray.xc14_12.qb)={vdd} v(xmacro.xarray.xc14_13.q)=0 v(xmacro.xarray.xc14_13.qb)={vdd} v(xmacro.xarray.xc14_14.q)=0 v(xmacro.xarray.xc14_14.qb)={vdd} v(xmacro.xarray.xc14_15.q)=0 v(xmacro.xarray.xc14_15.qb)={vdd}
.ic v(xmacro.xarray.xc15_0.q)=0 v(xmacro.xarray.xc15_0.qb)={vdd} v(xmacro.xarray.xc15_1.q)=0 v(xmacro.xarray.xc15_1.qb)={vdd} v(xmacro.xarray.xc15_2.q)=0 v(xmacro.xarray.xc15_2.qb)={vdd} v(xmacro.xarray.xc15_3.q)=0 v(xmacro.xarray.xc15_3.qb)={vdd}
.ic v(xmacro.xarray.xc15_4.q)=0 v(xmacro.xarray.xc15_4.qb)={vdd} v(xmacro.xarray.xc15_5.q)=0 v(xmacro.xarray.xc15_5.qb)={vdd} v(xmacro.xarray.xc15_6.q)=0 v(xmacro.xarray.xc15_6.qb)={vdd} v(xmacro.xarray.xc15_7.q)=0 v(xmacro.xarray.xc15_7.qb)={vdd}
.ic v(xmacro.xarray.xc15_8.q)=0 v(xmacro.xarray.xc15_8.qb)={vdd} v(xmacro.xarray.xc15_9.q)=0 v(xmacro.xarray.xc15_9.qb)={vdd} v(xmacro.xarray.xc15_10.q)=0 v(xmacro.xarray.xc15_10.qb)={vdd} v(xmacro.xarray.xc15_11.q)=0 v(xmacro.xarray.xc15_11.qb)={vdd}
.ic v(xmacro.xarray.xc15_12.q)=0 v(xmacro.xarray.xc15_12.qb)={vdd} v(xmacro.xarray.xc15_13.q)=0 v(xmacro.xarray.xc15_13.qb)={vdd} v(xmacro.xarray.xc15_14.q)=0 v(xmacro.xarray.xc15_14.qb)={vdd} v(xmacro.xarray.xc15_15.q)=0 v(xmacro.xarray.xc15_15.qb)={vdd}

.tran 1n 3050n
.save i(varray) i(vperiphery) i(vsense) i(vlogic) i(vvdd5) i(vtest_en) i(vtclk) i(vtsi) i(vtest_in_p) i(vtest_in_n) i(vibias)

.control
set num_threads=1
run
let i_total = 0
meas tran varray_avg avg i(varray) from=2050n to=3050n
let i_total = i_total + abs(varray_avg)
meas tran vperiphery_avg avg i(vperiphery) from=2050n to=3050n
let i_total = i_total + abs(vperiphery_avg)
meas tran vsense_avg avg i(vsense) from=2050n to=3050n
let i_total = i_total + abs(vsense_avg)
meas tran vlogic_avg avg i(vlogic) from=2050n to=3050n
let i_total = i_total + abs(vlogic_avg)
meas tran vvdd5_avg avg i(vvdd5) from=2050n to=3050n
let i_total = i_total + abs(vvdd5_avg)
meas tran vtest_en_avg avg i(vtest_en) from=2050n to=3050n
let i_total = i_total + abs(vtest_en_avg)
meas tran vtclk_avg avg i(vtclk) from=2050n to=3050n
let i_total = i_total + abs(vtclk_avg)
meas tran vtsi_avg avg i(vtsi) from=2050n to=3050n
let i_total = i_total + abs(vtsi_avg)
meas tran vtest_in_p_avg avg i(vtest_in_p) from=2050n to=3050n
let i_total = i_total + abs(vtest_in_p_avg)
meas tran vtest_in_n_avg avg i(vtest_in_n) from=2050n to=3050n
let i_total = i_total + abs(vtest_in_n_avg)
meas tran vibias_avg avg i(vibias) from=2050n to=3050n
let i_total = i_total + abs(vibias_avg)
let i_standby_na = i_total*1e9
echo "i_standby_na = $&i_standby_na"
let array_na = -varray_avg*1e9
echo "i_array_na = $&array_na"
let periphery_na = -vperiphery_avg*1e9
echo "i_periphery_na = $&periphery_na"
let sense_na = -vsense_avg*1e9
echo "i_sense_na = $&sense_na"
let logic_na = -vlogic_avg*1e9
echo "i_logic_na = $&logic_na"
let vdd5_na = -vvdd5_avg*1e9
echo "i_vdd5_na = $&vdd5_na"
.endc
.end
