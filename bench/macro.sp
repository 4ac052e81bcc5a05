Kilrow macro write and read pattern
.include $ROOT/spice/kr_array.spice
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/spice/kr_macro.spice
.include $ROOT/build/logic/kr_logic.spice
.csparam vddc={vdd}
.csparam vdd5c={vdd5}

* SUPPLIES
* Each block group has its own source so the read energy can be split.
varray vdd_array 0 {vdd}
vperiphery vdd_periphery 0 {vdd}
vsense vdd_sense 0 {vdd}
vlogic vdd_logic 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vbench vbench 0 {vdd}

* STIMULUS
* Sources drive kit buffers on the bench supply, which give the pins real
* edges and keep the drivers' energy out of the figures.
vclk clk_source 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 9.9n 20n)
xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
va0 a0_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd} 50n {1*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {1*vdd} 90n {1*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {0*vdd} 150n {0*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {0*vdd} 190n {0*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xa0 a0_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
va1 a1_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd} 50n {1*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {1*vdd} 90n {1*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xa1 a1_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
va2 a2_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {0*vdd} 110n {0*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {0*vdd} 210n {0*vdd} 210.1n {0*vdd})
xa2 a2_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
va3 a3_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {0*vdd} 110n {0*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {0*vdd} 210n {0*vdd} 210.1n {0*vdd})
xa3 a3_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
va4 a4_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {0*vdd} 110n {0*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {0*vdd} 210n {0*vdd} 210.1n {0*vdd})
xa4 a4_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
va5 a5_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {0*vdd} 110n {0*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {1*vdd} 170n {1*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {0*vdd} 210n {0*vdd} 210.1n {0*vdd})
xa5 a5_source 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {1*vdd} 50n {1*vdd} 50.1n {0*vdd} 70n {0*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {1*vdd} 130n {1*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {0*vdd} 170n {0*vdd} 170.1n {0*vdd} 190n {0*vdd} 190.1n {0*vdd} 210n {0*vdd} 210.1n {0*vdd})
xwe we_source 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vdin0 din0_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {0*vdd} 130n {0*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {0*vdd} 170n {0*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xdin0 din0_source 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
vdin1 din1_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {0*vdd} 130n {0*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {0*vdd} 170n {0*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xdin1 din1_source 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
vdin2 din2_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {0*vdd} 130n {0*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {0*vdd} 170n {0*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xdin2 din2_source 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
vdin3 din3_source 0 pwl(0 {1*vdd} 30n {1*vdd} 30.1n {0*vdd} 50n {0*vdd} 50.1n {1*vdd} 70n {1*vdd} 70.1n {0*vdd} 90n {0*vdd} 90.1n {1*vdd} 110n {1*vdd} 110.1n {0*vdd} 130n {0*vdd} 130.1n {1*vdd} 150n {1*vdd} 150.1n {0*vdd} 170n {0*vdd} 170.1n {1*vdd} 190n {1*vdd} 190.1n {1*vdd} 210n {1*vdd} 210.1n {1*vdd})
xdin3 din3_source 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* MISSION-MODE TEST PINS
vtest_en test_en 0 0
vtclk tclk 0 0
vtsi tsi 0 0
vtest_in_p test_in_p_source 0 0
vtest_in_n test_in_n_source 0 0
rtest_in_p test_in_p_source test_in_p 50
rtest_in_n test_in_n_source test_in_n 50
ctest_in_p test_in_p 0 2p
ctest_in_n test_in_n 0 2p
ribias ibias 0 1k
ctest_out test_out 0 5p

* MACRO
xmacro clk we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 test_en tclk tsi tso test_in_p test_in_n test_out ibias vdd5 vdd_array vdd_periphery vdd_sense vdd_logic 0 kr_macro

* OUTPUT LOADS
xload0 dout0 0 0 vbench vbench dout0_load sky130_fd_sc_hd__buf_2
cdout0 dout0 0 10f
xload1 dout1 0 0 vbench vbench dout1_load sky130_fd_sc_hd__buf_2
cdout1 dout1 0 10f
xload2 dout2 0 0 vbench vbench dout2_load sky130_fd_sc_hd__buf_2
cdout2 dout2 0 10f
xload3 dout3 0 0 vbench vbench dout3_load sky130_fd_sc_hd__buf_2
cdout3 dout3 0 10f

* BACKGROUND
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
.ic v(xmacro.xarray.xc15_4.q)=0 v(xmacro.xarray.xc15_4.qb)={vdd} v(xmacro.xarray.xc15_5.q)=0 v(xmacro.xarray.xc15_5.qb)={vdd} v(xmacro.xarray.xc15_6.q)=0 v(xmacro.xarray.xc15_6.qb)={vdd} v(xmacro.xarray.xc15_7.q)=0 v(xmacro.xarray.xc15_7.qb)={vdd}
.ic v(xmacro.xarray.xc15_8.q)=0 v(xmacro.xarray.xc15_8.qb)={vdd} v(xmacro.xarray.xc15_9.q)=0 v(xmacro.xarray.xc15_9.qb)={vdd} v(xmacro.xarray.xc15_10.q)=0 v(xmacro.xarray.xc15_10.qb)={vdd} v(xmacro.xarray.xc15_11.q)=0 v(xmacro.xarray.xc15_11.qb)={vdd}
.ic v(xmacro.xarray.xc15_12.q)=0 v(xmacro.xarray.xc15_12.qb)={vdd} v(xmacro.xarray.xc15_13.q)=0 v(xmacro.xarray.xc15_13.qb)={vdd} v(xmacro.xarray.xc15_14.q)=0 v(xmacro.xarray.xc15_14.qb)={vdd} v(xmacro.xarray.xc15_15.q)=0 v(xmacro.xarray.xc15_15.qb)={vdd}

.tran 0.2n 241n
.save v(clk) v(xmacro.sae) v(xmacro.wl0) v(xmacro.wl15) v(xmacro.bl2) v(xmacro.blb2) v(xmacro.bl3) v(xmacro.blb3) v(xmacro.bl6) v(xmacro.blb6) v(xmacro.bl7) v(xmacro.blb7) v(xmacro.bl10) v(xmacro.blb10) v(xmacro.bl11) v(xmacro.blb11) v(xmacro.bl14) v(xmacro.blb14) v(xmacro.bl15) v(xmacro.blb15) v(xmacro.xslice0.inp) v(xmacro.xslice0.inn) v(xmacro.xslice1.inp) v(xmacro.xslice1.inn) v(xmacro.xslice2.inp) v(xmacro.xslice2.inn) v(xmacro.xslice3.inp) v(xmacro.xslice3.inn) v(dout0) v(dout1) v(dout2) v(dout3) v(xmacro.xarray.xc0_3.q) v(xmacro.xarray.xc0_3.qb) v(xmacro.xarray.xc0_7.q) v(xmacro.xarray.xc0_7.qb) v(xmacro.xarray.xc0_11.q) v(xmacro.xarray.xc0_11.qb) v(xmacro.xarray.xc0_15.q) v(xmacro.xarray.xc0_15.qb) v(xmacro.xarray.xc1_3.q) v(xmacro.xarray.xc1_3.qb) v(xmacro.xarray.xc1_7.q) v(xmacro.xarray.xc1_7.qb) v(xmacro.xarray.xc1_11.q) v(xmacro.xarray.xc1_11.qb) v(xmacro.xarray.xc1_15.q) v(xmacro.xarray.xc1_15.qb) v(xmacro.xarray.xc2_3.q) v(xmacro.xarray.xc2_3.qb) v(xmacro.xarray.xc2_7.q) v(xmacro.xarray.xc2_7.qb) v(xmacro.xarray.xc2_11.q) v(xmacro.xarray.xc2_11.qb) v(xmacro.xarray.xc2_15.q) v(xmacro.xarray.xc2_15.qb) v(xmacro.xarray.xc3_3.q) v(xmacro.xarray.xc3_3.qb) v(xmacro.xarray.xc3_7.q) v(xmacro.xarray.xc3_7.qb) v(xmacro.xarray.xc3_11.q) v(xmacro.xarray.xc3_11.qb) v(xmacro.xarray.xc3_15.q) v(xmacro.xarray.xc3_15.qb) v(xmacro.xarray.xc4_3.q) v(xmacro.xarray.xc4_3.qb) v(xmacro.xarray.xc4_7.q) v(xmacro.xarray.xc4_7.qb) v(xmacro.xarray.xc4_11.q) v(xmacro.xarray.xc4_11.qb) v(xmacro.xarray.xc4_15.q) v(xmacro.xarray.xc4_15.qb) v(xmacro.xarray.xc5_3.q) v(xmacro.xarray.xc5_3.qb) v(xmacro.xarray.xc5_7.q) v(xmacro.xarray.xc5_7.qb) v(xmacro.xarray.xc5_11.q) v(xmacro.xarray.xc5_11.qb) v(xmacro.xarray.xc5_15.q) v(xmacro.xarray.xc5_15.qb) v(xmacro.xarray.xc6_3.q) v(xmacro.xarray.xc6_3.qb) v(xmacro.xarray.xc6_7.q) v(xmacro.xarray.xc6_7.qb) v(xmacro.xarray.xc6_11.q) v(xmacro.xarray.xc6_11.qb) v(xmacro.xarray.xc6_15.q) v(xmacro.xarray.xc6_15.qb) v(xmacro.xarray.xc7_3.q) v(xmacro.xarray.xc7_3.qb) v(xmacro.xarray.xc7_7.q) v(xmacro.xarray.xc7_7.qb) v(xmacro.xarray.xc7_11.q) v(xmacro.xarray.xc7_11.qb) v(xmacro.xarray.xc7_15.q) v(xmacro.xarray.xc7_15.qb) v(xmacro.xarray.xc8_3.q) v(xmacro.xarray.xc8_3.qb) v(xmacro.xarray.xc8_7.q) v(xmacro.xarray.xc8_7.qb) v(xmacro.xarray.xc8_11.q) v(xmacro.xarray.xc8_11.qb) v(xmacro.xarray.xc8_15.q) v(xmacro.xarray.xc8_15.qb) v(xmacro.xarray.xc9_3.q) v(xmacro.xarray.xc9_3.qb) v(xmacro.xarray.xc9_7.q) v(xmacro.xarray.xc9_7.qb) v(xmacro.xarray.xc9_11.q) v(xmacro.xarray.xc9_11.qb) v(xmacro.xarray.xc9_15.q) v(xmacro.xarray.xc9_15.qb) v(xmacro.xarray.xc10_3.q) v(xmacro.xarray.xc10_3.qb) v(xmacro.xarray.xc10_7.q) v(xmacro.xarray.xc10_7.qb) v(xmacro.xarray.xc10_11.q) v(xmacro.xarray.xc10_11.qb) v(xmacro.xarray.xc10_15.q) v(xmacro.xarray.xc10_15.qb) v(xmacro.xarray.xc11_3.q) v(xmacro.xarray.xc11_3.qb) v(xmacro.xarray.xc11_7.q) v(xmacro.xarray.xc11_7.qb) v(xmacro.xarray.xc11_11.q) v(xmacro.xarray.xc11_11.qb) v(xmacro.xarray.xc11_15.q) v(xmacro.xarray.xc11_15.qb) v(xmacro.xarray.xc12_3.q) v(xmacro.xarray.xc12_3.qb) v(xmacro.xarray.xc12_7.q) v(xmacro.xarray.xc12_7.qb) v(xmacro.xarray.xc12_11.q) v(xmacro.xarray.xc12_11.qb) v(xmacro.xarray.xc12_15.q) v(xmacro.xarray.xc12_15.qb) v(xmacro.xarray.xc13_3.q) v(xmacro.xarray.xc13_3.qb) v(xmacro.xarray.xc13_7.q) v(xmacro.xarray.xc13_7.qb) v(xmacro.xarray.xc13_11.q) v(xmacro.xarray.xc13_11.qb) v(xmacro.xarray.xc13_15.q) v(xmacro.xarray.xc13_15.qb) v(xmacro.xarray.xc14_3.q) v(xmacro.xarray.xc14_3.qb) v(xmacro.xarray.xc14_7.q) v(xmacro.xarray.xc14_7.qb) v(xmacro.xarray.xc14_11.q) v(xmacro.xarray.xc14_11.qb) v(xmacro.xarray.xc14_15.q) v(xmacro.xarray.xc14_15.qb) v(xmacro.xarray.xc15_3.q) v(xmacro.xarray.xc15_3.qb) v(xmacro.xarray.xc15_7.q) v(xmacro.xarray.xc15_7.qb) v(xmacro.xarray.xc15_11.q) v(xmacro.xarray.xc15_11.qb) v(xmacro.xarray.xc15_15.q) v(xmacro.xarray.xc15_15.qb) v(xmacro.xarray.xc15_0.q) v(xmacro.xarray.xc15_0.qb) v(xmacro.xarray.xc15_1.q) v(xmacro.xarray.xc15_1.qb) v(xmacro.xarray.xc15_2.q) v(xmacro.xarray.xc15_2.qb) v(xmacro.xarray.xc15_4.q) v(xmacro.xarray.xc15_4.qb) v(xmacro.xarray.xc15_5.q) v(xmacro.xarray.xc15_5.qb) v(xmacro.xarray.xc15_6.q) v(xmacro.xarray.xc15_6.qb) v(xmacro.xarray.xc15_8.q) v(xmacro.xarray.xc15_8.qb) v(xmacro.xarray.xc15_9.q) v(xmacro.xarray.xc15_9.qb) v(xmacro.xarray.xc15_10.q) v(xmacro.xarray.xc15_10.qb) v(xmacro.xarray.xc15_12.q) v(xmacro.xarray.xc15_12.qb) v(xmacro.xarray.xc15_13.q) v(xmacro.xarray.xc15_13.qb) v(xmacro.xarray.xc15_14.q) v(xmacro.xarray.xc15_14.qb) i(varray) i(vperiphery) i(vsense) i(vlogic) i(vvdd5)

.control
set num_threads=1
run
let half = vddc/2
let errors = 0

* DATA CHECKS
* each read is checked late in its cycle, and DOUT must hold through writes
meas tran dout_2_0_19 find v(dout0) at=79n
let errors = errors + abs((dout_2_0_19 gt half) - 1)
meas tran dout_2_1_19 find v(dout1) at=79n
let errors = errors + abs((dout_2_1_19 gt half) - 1)
meas tran dout_2_2_19 find v(dout2) at=79n
let errors = errors + abs((dout_2_2_19 gt half) - 1)
meas tran dout_2_3_19 find v(dout3) at=79n
let errors = errors + abs((dout_2_3_19 gt half) - 1)
meas tran dout_3_0_19 find v(dout0) at=99n
let errors = errors + abs((dout_3_0_19 lt half) - 1)
meas tran dout_3_1_19 find v(dout1) at=99n
let errors = errors + abs((dout_3_1_19 lt half) - 1)
meas tran dout_3_2_19 find v(dout2) at=99n
let errors = errors + abs((dout_3_2_19 lt half) - 1)
meas tran dout_3_3_19 find v(dout3) at=99n
let errors = errors + abs((dout_3_3_19 lt half) - 1)
meas tran dout_4_0_9 find v(dout0) at=109n
let errors = errors + abs((dout_4_0_9 lt half) - 1)
meas tran dout_4_1_9 find v(dout1) at=109n
let errors = errors + abs((dout_4_1_9 lt half) - 1)
meas tran dout_4_2_9 find v(dout2) at=109n
let errors = errors + abs((dout_4_2_9 lt half) - 1)
meas tran dout_4_3_9 find v(dout3) at=109n
let errors = errors + abs((dout_4_3_9 lt half) - 1)
meas tran dout_4_0_19 find v(dout0) at=119n
let errors = errors + abs((dout_4_0_19 lt half) - 1)
meas tran dout_4_1_19 find v(dout1) at=119n
let errors = errors + abs((dout_4_1_19 lt half) - 1)
meas tran dout_4_2_19 find v(dout2) at=119n
let errors = errors + abs((dout_4_2_19 lt half) - 1)
meas tran dout_4_3_19 find v(dout3) at=119n
let errors = errors + abs((dout_4_3_19 lt half) - 1)
meas tran dout_5_0_9 find v(dout0) at=129n
let errors = errors + abs((dout_5_0_9 lt half) - 1)
meas tran dout_5_1_9 find v(dout1) at=129n
let errors = errors + abs((dout_5_1_9 lt half) - 1)
meas tran dout_5_2_9 find v(dout2) at=129n
let errors = errors + abs((dout_5_2_9 lt half) - 1)
meas tran dout_5_3_9 find v(dout3) at=129n
let errors = errors + abs((dout_5_3_9 lt half) - 1)
meas tran dout_5_0_19 find v(dout0) at=139n
let errors = errors + abs((dout_5_0_19 lt half) - 1)
meas tran dout_5_1_19 find v(dout1) at=139n
let errors = errors + abs((dout_5_1_19 lt half) - 1)
meas tran dout_5_2_19 find v(dout2) at=139n
let errors = errors + abs((dout_5_2_19 lt half) - 1)
meas tran dout_5_3_19 find v(dout3) at=139n
let errors = errors + abs((dout_5_3_19 lt half) - 1)
meas tran dout_6_0_9 find v(dout0) at=149n
let errors = errors + abs((dout_6_0_9 lt half) - 1)
meas tran dout_6_1_9 find v(dout1) at=149n
let errors = errors + abs((dout_6_1_9 lt half) - 1)
meas tran dout_6_2_9 find v(dout2) at=149n
let errors = errors + abs((dout_6_2_9 lt half) - 1)
meas tran dout_6_3_9 find v(dout3) at=149n
let errors = errors + abs((dout_6_3_9 lt half) - 1)
meas tran dout_6_0_19 find v(dout0) at=159n
let errors = errors + abs((dout_6_0_19 lt half) - 1)
meas tran dout_6_1_19 find v(dout1) at=159n
let errors = errors + abs((dout_6_1_19 lt half) - 1)
meas tran dout_6_2_19 find v(dout2) at=159n
let errors = errors + abs((dout_6_2_19 lt half) - 1)
meas tran dout_6_3_19 find v(dout3) at=159n
let errors = errors + abs((dout_6_3_19 lt half) - 1)
meas tran dout_7_0_19 find v(dout0) at=179n
let errors = errors + abs((dout_7_0_19 lt half) - 1)
meas tran dout_7_1_19 find v(dout1) at=179n
let errors = errors + abs((dout_7_1_19 lt half) - 1)
meas tran dout_7_2_19 find v(dout2) at=179n
let errors = errors + abs((dout_7_2_19 lt half) - 1)
meas tran dout_7_3_19 find v(dout3) at=179n
let errors = errors + abs((dout_7_3_19 lt half) - 1)
meas tran dout_8_0_19 find v(dout0) at=199n
let errors = errors + abs((dout_8_0_19 gt half) - 1)
meas tran dout_8_1_19 find v(dout1) at=199n
let errors = errors + abs((dout_8_1_19 gt half) - 1)
meas tran dout_8_2_19 find v(dout2) at=199n
let errors = errors + abs((dout_8_2_19 gt half) - 1)
meas tran dout_8_3_19 find v(dout3) at=199n
let errors = errors + abs((dout_8_3_19 gt half) - 1)
meas tran dout_9_0_19 find v(dout0) at=219n
let errors = errors + abs((dout_9_0_19 gt half) - 1)
meas tran dout_9_1_19 find v(dout1) at=219n
let errors = errors + abs((dout_9_1_19 gt half) - 1)
meas tran dout_9_2_19 find v(dout2) at=219n
let errors = errors + abs((dout_9_2_19 gt half) - 1)
meas tran dout_9_3_19 find v(dout3) at=219n
let errors = errors + abs((dout_9_3_19 gt half) - 1)
meas tran dout_10_0_19 find v(dout0) at=239n
let errors = errors + abs((dout_10_0_19 gt half) - 1)
meas tran dout_10_1_19 find v(dout1) at=239n
let errors = errors + abs((dout_10_1_19 gt half) - 1)
meas tran dout_10_2_19 find v(dout2) at=239n
let errors = errors + abs((dout_10_2_19 gt half) - 1)
meas tran dout_10_3_19 find v(dout3) at=239n
let errors = errors + abs((dout_10_3_19 gt half) - 1)

* CELLS AT THE END
* every simulated cell against the pattern, so a flipped half-selected cell
* or a write to the wrong row counts
meas tran q_c0_3 find v(xmacro.xarray.xc0_3.q) at=240.5n
meas tran qb_c0_3 find v(xmacro.xarray.xc0_3.qb) at=240.5n
let errors = errors + abs((q_c0_3 gt half) - 1) + abs((qb_c0_3 lt half) - 1)
meas tran q_c0_7 find v(xmacro.xarray.xc0_7.q) at=240.5n
meas tran qb_c0_7 find v(xmacro.xarray.xc0_7.qb) at=240.5n
let errors = errors + abs((q_c0_7 gt half) - 1) + abs((qb_c0_7 lt half) - 1)
meas tran q_c0_11 find v(xmacro.xarray.xc0_11.q) at=240.5n
meas tran qb_c0_11 find v(xmacro.xarray.xc0_11.qb) at=240.5n
let errors = errors + abs((q_c0_11 gt half) - 1) + abs((qb_c0_11 lt half) - 1)
meas tran q_c0_15 find v(xmacro.xarray.xc0_15.q) at=240.5n
meas tran qb_c0_15 find v(xmacro.xarray.xc0_15.qb) at=240.5n
let errors = errors + abs((q_c0_15 gt half) - 1) + abs((qb_c0_15 lt half) - 1)
meas tran q_c1_3 find v(xmacro.xarray.xc1_3.q) at=240.5n
meas tran qb_c1_3 find v(xmacro.xarray.xc1_3.qb) at=240.5n
let errors = errors + abs((q_c1_3 gt half) - 1) + abs((qb_c1_3 lt half) - 1)
meas tran q_c1_7 find v(xmacro.xarray.xc1_7.q) at=240.5n
meas tran qb_c1_7 find v(xmacro.xarray.xc1_7.qb) at=240.5n
let errors = errors + abs((qb_c1_7 gt half) - 1) + abs((q_c1_7 lt half) - 1)
meas tran q_c1_11 find v(xmacro.xarray.xc1_11.q) at=240.5n
meas tran qb_c1_11 find v(xmacro.xarray.xc1_11.qb) at=240.5n
let errors = errors + abs((q_c1_11 gt half) - 1) + abs((qb_c1_11 lt half) - 1)
meas tran q_c1_15 find v(xmacro.xarray.xc1_15.q) at=240.5n
meas tran qb_c1_15 find v(xmacro.xarray.xc1_15.qb) at=240.5n
let errors = errors + abs((qb_c1_15 gt half) - 1) + abs((q_c1_15 lt half) - 1)
meas tran q_c2_3 find v(xmacro.xarray.xc2_3.q) at=240.5n
meas tran qb_c2_3 find v(xmacro.xarray.xc2_3.qb) at=240.5n
let errors = errors + abs((q_c2_3 gt half) - 1) + abs((qb_c2_3 lt half) - 1)
meas tran q_c2_7 find v(xmacro.xarray.xc2_7.q) at=240.5n
meas tran qb_c2_7 find v(xmacro.xarray.xc2_7.qb) at=240.5n
let errors = errors + abs((qb_c2_7 gt half) - 1) + abs((q_c2_7 lt half) - 1)
meas tran q_c2_11 find v(xmacro.xarray.xc2_11.q) at=240.5n
meas tran qb_c2_11 find v(xmacro.xarray.xc2_11.qb) at=240.5n
let errors = errors + abs((q_c2_11 gt half) - 1) + abs((qb_c2_11 lt half) - 1)
meas tran q_c2_15 find v(xmacro.xarray.xc2_15.q) at=240.5n
meas tran qb_c2_15 find v(xmacro.xarray.xc2_15.qb) at=240.5n
let errors = errors + abs((qb_c2_15 gt half) - 1) + abs((q_c2_15 lt half) - 1)
meas tran q_c3_3 find v(xmacro.xarray.xc3_3.q) at=240.5n
meas tran qb_c3_3 find v(xmacro.xarray.xc3_3.qb) at=240.5n
let errors = errors + abs((q_c3_3 gt half) - 1) + abs((qb_c3_3 lt half) - 1)
meas tran q_c3_7 find v(xmacro.xarray.xc3_7.q) at=240.5n
meas tran qb_c3_7 find v(xmacro.xarray.xc3_7.qb) at=240.5n
let errors = errors + abs((qb_c3_7 gt half) - 1) + abs((q_c3_7 lt half) - 1)
meas tran q_c3_11 find v(xmacro.xarray.xc3_11.q) at=240.5n
meas tran qb_c3_11 find v(xmacro.xarray.xc3_11.qb) at=240.5n
let errors = errors + abs((q_c3_11 gt half) - 1) + abs((qb_c3_11 lt half) - 1)
meas tran q_c3_15 find v(xmacro.xarray.xc3_15.q) at=240.5n
meas tran qb_c3_15 find v(xmacro.xarray.xc3_15.qb) at=240.5n
let errors = errors + abs((qb_c3_15 gt half) - 1) + abs((q_c3_15 lt half) - 1)
meas tran q_c4_3 find v(xmacro.xarray.xc4_3.q) at=240.5n
meas tran qb_c4_3 find v(xmacro.xarray.xc4_3.qb) at=240.5n
let errors = errors + abs((q_c4_3 gt half) - 1) + abs((qb_c4_3 lt half) - 1)
meas tran q_c4_7 find v(xmacro.xarray.xc4_7.q) at=240.5n
meas tran qb_c4_7 find v(xmacro.xarray.xc4_7.qb) at=240.5n
let errors = errors + abs((qb_c4_7 gt half) - 1) + abs((q_c4_7 lt half) - 1)
meas tran q_c4_11 find v(xmacro.xarray.xc4_11.q) at=240.5n
meas tran qb_c4_11 find v(xmacro.xarray.xc4_11.qb) at=240.5n
let errors = errors + abs((q_c4_11 gt half) - 1) + abs((qb_c4_11 lt half) - 1)
meas tran q_c4_15 find v(xmacro.xarray.xc4_15.q) at=240.5n
meas tran qb_c4_15 find v(xmacro.xarray.xc4_15.qb) at=240.5n
let errors = errors + abs((qb_c4_15 gt half) - 1) + abs((q_c4_15 lt half) - 1)
meas tran q_c5_3 find v(xmacro.xarray.xc5_3.q) at=240.5n
meas tran qb_c5_3 find v(xmacro.xarray.xc5_3.qb) at=240.5n
let errors = errors + abs((q_c5_3 gt half) - 1) + abs((qb_c5_3 lt half) - 1)
meas tran q_c5_7 find v(xmacro.xarray.xc5_7.q) at=240.5n
meas tran qb_c5_7 find v(xmacro.xarray.xc5_7.qb) at=240.5n
let errors = errors + abs((qb_c5_7 gt half) - 1) + abs((q_c5_7 lt half) - 1)
meas tran q_c5_11 find v(xmacro.xarray.xc5_11.q) at=240.5n
meas tran qb_c5_11 find v(xmacro.xarray.xc5_11.qb) at=240.5n
let errors = errors + abs((q_c5_11 gt half) - 1) + abs((qb_c5_11 lt half) - 1)
meas tran q_c5_15 find v(xmacro.xarray.xc5_15.q) at=240.5n
meas tran qb_c5_15 find v(xmacro.xarray.xc5_15.qb) at=240.5n
let errors = errors + abs((qb_c5_15 gt half) - 1) + abs((q_c5_15 lt half) - 1)
meas tran q_c6_3 find v(xmacro.xarray.xc6_3.q) at=240.5n
meas tran qb_c6_3 find v(xmacro.xarray.xc6_3.qb) at=240.5n
let errors = errors + abs((q_c6_3 gt half) - 1) + abs((qb_c6_3 lt half) - 1)
meas tran q_c6_7 find v(xmacro.xarray.xc6_7.q) at=240.5n
meas tran qb_c6_7 find v(xmacro.xarray.xc6_7.qb) at=240.5n
let errors = errors + abs((qb_c6_7 gt half) - 1) + abs((q_c6_7 lt half) - 1)
meas tran q_c6_11 find v(xmacro.xarray.xc6_11.q) at=240.5n
meas tran qb_c6_11 find v(xmacro.xarray.xc6_11.qb) at=240.5n
let errors = errors + abs((q_c6_11 gt half) - 1) + abs((qb_c6_11 lt half) - 1)
meas tran q_c6_15 find v(xmacro.xarray.xc6_15.q) at=240.5n
meas tran qb_c6_15 find v(xmacro.xarray.xc6_15.qb) at=240.5n
let errors = errors + abs((qb_c6_15 gt half) - 1) + abs((q_c6_15 lt half) - 1)
meas tran q_c7_3 find v(xmacro.xarray.xc7_3.q) at=240.5n
meas tran qb_c7_3 find v(xmacro.xarray.xc7_3.qb) at=240.5n
let errors = errors + abs((q_c7_3 gt half) - 1) + abs((qb_c7_3 lt half) - 1)
meas tran q_c7_7 find v(xmacro.xarray.xc7_7.q) at=240.5n
meas tran qb_c7_7 find v(xmacro.xarray.xc7_7.qb) at=240.5n
let errors = errors + abs((qb_c7_7 gt half) - 1) + abs((q_c7_7 lt half) - 1)
meas tran q_c7_11 find v(xmacro.xarray.xc7_11.q) at=240.5n
meas tran qb_c7_11 find v(xmacro.xarray.xc7_11.qb) at=240.5n
let errors = errors + abs((q_c7_11 gt half) - 1) + abs((qb_c7_11 lt half) - 1)
meas tran q_c7_15 find v(xmacro.xarray.xc7_15.q) at=240.5n
meas tran qb_c7_15 find v(xmacro.xarray.xc7_15.qb) at=240.5n
let errors = errors + abs((qb_c7_15 gt half) - 1) + abs((q_c7_15 lt half) - 1)
meas tran q_c8_3 find v(xmacro.xarray.xc8_3.q) at=240.5n
meas tran qb_c8_3 find v(xmacro.xarray.xc8_3.qb) at=240.5n
let errors = errors + abs((q_c8_3 gt half) - 1) + abs((qb_c8_3 lt half) - 1)
meas tran q_c8_7 find v(xmacro.xarray.xc8_7.q) at=240.5n
meas tran qb_c8_7 find v(xmacro.xarray.xc8_7.qb) at=240.5n
let errors = errors + abs((qb_c8_7 gt half) - 1) + abs((q_c8_7 lt half) - 1)
meas tran q_c8_11 find v(xmacro.xarray.xc8_11.q) at=240.5n
meas tran qb_c8_11 find v(xmacro.xarray.xc8_11.qb) at=240.5n
let errors = errors + abs((q_c8_11 gt half) - 1) + abs((qb_c8_11 lt half) - 1)
meas tran q_c8_15 find v(xmacro.xarray.xc8_15.q) at=240.5n
meas tran qb_c8_15 find v(xmacro.xarray.xc8_15.qb) at=240.5n
let errors = errors + abs((qb_c8_15 gt half) - 1) + abs((q_c8_15 lt half) - 1)
meas tran q_c9_3 find v(xmacro.xarray.xc9_3.q) at=240.5n
meas tran qb_c9_3 find v(xmacro.xarray.xc9_3.qb) at=240.5n
let errors = errors + abs((q_c9_3 gt half) - 1) + abs((qb_c9_3 lt half) - 1)
meas tran q_c9_7 find v(xmacro.xarray.xc9_7.q) at=240.5n
meas tran qb_c9_7 find v(xmacro.xarray.xc9_7.qb) at=240.5n
let errors = errors + abs((qb_c9_7 gt half) - 1) + abs((q_c9_7 lt half) - 1)
meas tran q_c9_11 find v(xmacro.xarray.xc9_11.q) at=240.5n
meas tran qb_c9_11 find v(xmacro.xarray.xc9_11.qb) at=240.5n
let errors = errors + abs((q_c9_11 gt half) - 1) + abs((qb_c9_11 lt half) - 1)
meas tran q_c9_15 find v(xmacro.xarray.xc9_15.q) at=240.5n
meas tran qb_c9_15 find v(xmacro.xarray.xc9_15.qb) at=240.5n
let errors = errors + abs((qb_c9_15 gt half) - 1) + abs((q_c9_15 lt half) - 1)
meas tran q_c10_3 find v(xmacro.xarray.xc10_3.q) at=240.5n
meas tran qb_c10_3 find v(xmacro.xarray.xc10_3.qb) at=240.5n
let errors = errors + abs((q_c10_3 gt half) - 1) + abs((qb_c10_3 lt half) - 1)
meas tran q_c10_7 find v(xmacro.xarray.xc10_7.q) at=240.5n
meas tran qb_c10_7 find v(xmacro.xarray.xc10_7.qb) at=240.5n
let errors = errors + abs((qb_c10_7 gt half) - 1) + abs((q_c10_7 lt half) - 1)
meas tran q_c10_11 find v(xmacro.xarray.xc10_11.q) at=240.5n
meas tran qb_c10_11 find v(xmacro.xarray.xc10_11.qb) at=240.5n
let errors = errors + abs((q_c10_11 gt half) - 1) + abs((qb_c10_11 lt half) - 1)
meas tran q_c10_15 find v(xmacro.xarray.xc10_15.q) at=240.5n
meas tran qb_c10_15 find v(xmacro.xarray.xc10_15.qb) at=240.5n
let errors = errors + abs((qb_c10_15 gt half) - 1) + abs((q_c10_15 lt half) - 1)
meas tran q_c11_3 find v(xmacro.xarray.xc11_3.q) at=240.5n
meas tran qb_c11_3 find v(xmacro.xarray.xc11_3.qb) at=240.5n
let errors = errors + abs((q_c11_3 gt half) - 1) + abs((qb_c11_3 lt half) - 1)
meas tran q_c11_7 find v(xmacro.xarray.xc11_7.q) at=240.5n
meas tran qb_c11_7 find v(xmacro.xarray.xc11_7.qb) at=240.5n
let errors = errors + abs((qb_c11_7 gt half) - 1) + abs((q_c11_7 lt half) - 1)
meas tran q_c11_11 find v(xmacro.xarray.xc11_11.q) at=240.5n
meas tran qb_c11_11 find v(xmacro.xarray.xc11_11.qb) at=240.5n
let errors = errors + abs((q_c11_11 gt half) - 1) + abs((qb_c11_11 lt half) - 1)
meas tran q_c11_15 find v(xmacro.xarray.xc11_15.q) at=240.5n
meas tran qb_c11_15 find v(xmacro.xarray.xc11_15.qb) at=240.5n
let errors = errors + abs((qb_c11_15 gt half) - 1) + abs((q_c11_15 lt half) - 1)
meas tran q_c12_3 find v(xmacro.xarray.xc12_3.q) at=240.5n
meas tran qb_c12_3 find v(xmacro.xarray.xc12_3.qb) at=240.5n
let errors = errors + abs((q_c12_3 gt half) - 1) + abs((qb_c12_3 lt half) - 1)
meas tran q_c12_7 find v(xmacro.xarray.xc12_7.q) at=240.5n
meas tran qb_c12_7 find v(xmacro.xarray.xc12_7.qb) at=240.5n
let errors = errors + abs((qb_c12_7 gt half) - 1) + abs((q_c12_7 lt half) - 1)
meas tran q_c12_11 find v(xmacro.xarray.xc12_11.q) at=240.5n
meas tran qb_c12_11 find v(xmacro.xarray.xc12_11.qb) at=240.5n
let errors = errors + abs((q_c12_11 gt half) - 1) + abs((qb_c12_11 lt half) - 1)
meas tran q_c12_15 find v(xmacro.xarray.xc12_15.q) at=240.5n
meas tran qb_c12_15 find v(xmacro.xarray.xc12_15.qb) at=240.5n
let errors = errors + abs((qb_c12_15 gt half) - 1) + abs((q_c12_15 lt half) - 1)
meas tran q_c13_3 find v(xmacro.xarray.xc13_3.q) at=240.5n
meas tran qb_c13_3 find v(xmacro.xarray.xc13_3.qb) at=240.5n
let errors = errors + abs((q_c13_3 gt half) - 1) + abs((qb_c13_3 lt half) - 1)
meas tran q_c13_7 find v(xmacro.xarray.xc13_7.q) at=240.5n
meas tran qb_c13_7 find v(xmacro.xarray.xc13_7.qb) at=240.5n
let errors = errors + abs((qb_c13_7 gt half) - 1) + abs((q_c13_7 lt half) - 1)
meas tran q_c13_11 find v(xmacro.xarray.xc13_11.q) at=240.5n
meas tran qb_c13_11 find v(xmacro.xarray.xc13_11.qb) at=240.5n
let errors = errors + abs((q_c13_11 gt half) - 1) + abs((qb_c13_11 lt half) - 1)
meas tran q_c13_15 find v(xmacro.xarray.xc13_15.q) at=240.5n
meas tran qb_c13_15 find v(xmacro.xarray.xc13_15.qb) at=240.5n
let errors = errors + abs((qb_c13_15 gt half) - 1) + abs((q_c13_15 lt half) - 1)
meas tran q_c14_3 find v(xmacro.xarray.xc14_3.q) at=240.5n
meas tran qb_c14_3 find v(xmacro.xarray.xc14_3.qb) at=240.5n
let errors = errors + abs((q_c14_3 gt half) - 1) + abs((qb_c14_3 lt half) - 1)
meas tran q_c14_7 find v(xmacro.xarray.xc14_7.q) at=240.5n
meas tran qb_c14_7 find v(xmacro.xarray.xc14_7.qb) at=240.5n
let errors = errors + abs((qb_c14_7 gt half) - 1) + abs((q_c14_7 lt half) - 1)
meas tran q_c14_11 find v(xmacro.xarray.xc14_11.q) at=240.5n
meas tran qb_c14_11 find v(xmacro.xarray.xc14_11.qb) at=240.5n
let errors = errors + abs((q_c14_11 gt half) - 1) + abs((qb_c14_11 lt half) - 1)
meas tran q_c14_15 find v(xmacro.xarray.xc14_15.q) at=240.5n
meas tran qb_c14_15 find v(xmacro.xarray.xc14_15.qb) at=240.5n
let errors = errors + abs((qb_c14_15 gt half) - 1) + abs((q_c14_15 lt half) - 1)
meas tran q_c15_0 find v(xmacro.xarray.xc15_0.q) at=240.5n
meas tran qb_c15_0 find v(xmacro.xarray.xc15_0.qb) at=240.5n
let errors = errors + abs((qb_c15_0 gt half) - 1) + abs((q_c15_0 lt half) - 1)
meas tran q_c15_1 find v(xmacro.xarray.xc15_1.q) at=240.5n
meas tran qb_c15_1 find v(xmacro.xarray.xc15_1.qb) at=240.5n
let errors = errors + abs((qb_c15_1 gt half) - 1) + abs((q_c15_1 lt half) - 1)
meas tran q_c15_2 find v(xmacro.xarray.xc15_2.q) at=240.5n
meas tran qb_c15_2 find v(xmacro.xarray.xc15_2.qb) at=240.5n
let errors = errors + abs((q_c15_2 gt half) - 1) + abs((qb_c15_2 lt half) - 1)
meas tran q_c15_3 find v(xmacro.xarray.xc15_3.q) at=240.5n
meas tran qb_c15_3 find v(xmacro.xarray.xc15_3.qb) at=240.5n
let errors = errors + abs((qb_c15_3 gt half) - 1) + abs((q_c15_3 lt half) - 1)
meas tran q_c15_4 find v(xmacro.xarray.xc15_4.q) at=240.5n
meas tran qb_c15_4 find v(xmacro.xarray.xc15_4.qb) at=240.5n
let errors = errors + abs((qb_c15_4 gt half) - 1) + abs((q_c15_4 lt half) - 1)
meas tran q_c15_5 find v(xmacro.xarray.xc15_5.q) at=240.5n
meas tran qb_c15_5 find v(xmacro.xarray.xc15_5.qb) at=240.5n
let errors = errors + abs((qb_c15_5 gt half) - 1) + abs((q_c15_5 lt half) - 1)
meas tran q_c15_6 find v(xmacro.xarray.xc15_6.q) at=240.5n
meas tran qb_c15_6 find v(xmacro.xarray.xc15_6.qb) at=240.5n
let errors = errors + abs((q_c15_6 gt half) - 1) + abs((qb_c15_6 lt half) - 1)
meas tran q_c15_7 find v(xmacro.xarray.xc15_7.q) at=240.5n
meas tran qb_c15_7 find v(xmacro.xarray.xc15_7.qb) at=240.5n
let errors = errors + abs((qb_c15_7 gt half) - 1) + abs((q_c15_7 lt half) - 1)
meas tran q_c15_8 find v(xmacro.xarray.xc15_8.q) at=240.5n
meas tran qb_c15_8 find v(xmacro.xarray.xc15_8.qb) at=240.5n
let errors = errors + abs((qb_c15_8 gt half) - 1) + abs((q_c15_8 lt half) - 1)
meas tran q_c15_9 find v(xmacro.xarray.xc15_9.q) at=240.5n
meas tran qb_c15_9 find v(xmacro.xarray.xc15_9.qb) at=240.5n
let errors = errors + abs((qb_c15_9 gt half) - 1) + abs((q_c15_9 lt half) - 1)
meas tran q_c15_10 find v(xmacro.xarray.xc15_10.q) at=240.5n
meas tran qb_c15_10 find v(xmacro.xarray.xc15_10.qb) at=240.5n
let errors = errors + abs((q_c15_10 gt half) - 1) + abs((qb_c15_10 lt half) - 1)
meas tran q_c15_11 find v(xmacro.xarray.xc15_11.q) at=240.5n
meas tran qb_c15_11 find v(xmacro.xarray.xc15_11.qb) at=240.5n
let errors = errors + abs((qb_c15_11 gt half) - 1) + abs((q_c15_11 lt half) - 1)
meas tran q_c15_12 find v(xmacro.xarray.xc15_12.q) at=240.5n
meas tran qb_c15_12 find v(xmacro.xarray.xc15_12.qb) at=240.5n
let errors = errors + abs((qb_c15_12 gt half) - 1) + abs((q_c15_12 lt half) - 1)
meas tran q_c15_13 find v(xmacro.xarray.xc15_13.q) at=240.5n
meas tran qb_c15_13 find v(xmacro.xarray.xc15_13.qb) at=240.5n
let errors = errors + abs((qb_c15_13 gt half) - 1) + abs((q_c15_13 lt half) - 1)
meas tran q_c15_14 find v(xmacro.xarray.xc15_14.q) at=240.5n
meas tran qb_c15_14 find v(xmacro.xarray.xc15_14.qb) at=240.5n
let errors = errors + abs((q_c15_14 gt half) - 1) + abs((qb_c15_14 lt half) - 1)
meas tran q_c15_15 find v(xmacro.xarray.xc15_15.q) at=240.5n
meas tran qb_c15_15 find v(xmacro.xarray.xc15_15.qb) at=240.5n
let errors = errors + abs((qb_c15_15 gt half) - 1) + abs((q_c15_15 lt half) - 1)

* BITLINE DIFFERENTIAL AT SENSE ENABLE
* on every selected column of every read, signed so that a read in the
* wrong direction counts as negative
let dv_bl = 10
let dv_inp = 10
meas tran tsae_2 when v(xmacro.sae)=half rise=1 td=60n
let sae_2 = tsae_2 - 60e-9
meas tran bl_2_0 find v(xmacro.bl3) at=$&tsae_2
meas tran blb_2_0 find v(xmacro.blb3) at=$&tsae_2
meas tran inp_2_0 find v(xmacro.xslice0.inp) at=$&tsae_2
meas tran inn_2_0 find v(xmacro.xslice0.inn) at=$&tsae_2
let dv = 1*(bl_2_0 - blb_2_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_2_0 - inn_2_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_2_1 find v(xmacro.bl7) at=$&tsae_2
meas tran blb_2_1 find v(xmacro.blb7) at=$&tsae_2
meas tran inp_2_1 find v(xmacro.xslice1.inp) at=$&tsae_2
meas tran inn_2_1 find v(xmacro.xslice1.inn) at=$&tsae_2
let dv = 1*(bl_2_1 - blb_2_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_2_1 - inn_2_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_2_2 find v(xmacro.bl11) at=$&tsae_2
meas tran blb_2_2 find v(xmacro.blb11) at=$&tsae_2
meas tran inp_2_2 find v(xmacro.xslice2.inp) at=$&tsae_2
meas tran inn_2_2 find v(xmacro.xslice2.inn) at=$&tsae_2
let dv = 1*(bl_2_2 - blb_2_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_2_2 - inn_2_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_2_3 find v(xmacro.bl15) at=$&tsae_2
meas tran blb_2_3 find v(xmacro.blb15) at=$&tsae_2
meas tran inp_2_3 find v(xmacro.xslice3.inp) at=$&tsae_2
meas tran inn_2_3 find v(xmacro.xslice3.inn) at=$&tsae_2
let dv = 1*(bl_2_3 - blb_2_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_2_3 - inn_2_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran tsae_3 when v(xmacro.sae)=half rise=1 td=80n
let sae_3 = tsae_3 - 80e-9
meas tran bl_3_0 find v(xmacro.bl3) at=$&tsae_3
meas tran blb_3_0 find v(xmacro.blb3) at=$&tsae_3
meas tran inp_3_0 find v(xmacro.xslice0.inp) at=$&tsae_3
meas tran inn_3_0 find v(xmacro.xslice0.inn) at=$&tsae_3
let dv = -1*(bl_3_0 - blb_3_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_3_0 - inn_3_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_3_1 find v(xmacro.bl7) at=$&tsae_3
meas tran blb_3_1 find v(xmacro.blb7) at=$&tsae_3
meas tran inp_3_1 find v(xmacro.xslice1.inp) at=$&tsae_3
meas tran inn_3_1 find v(xmacro.xslice1.inn) at=$&tsae_3
let dv = -1*(bl_3_1 - blb_3_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_3_1 - inn_3_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_3_2 find v(xmacro.bl11) at=$&tsae_3
meas tran blb_3_2 find v(xmacro.blb11) at=$&tsae_3
meas tran inp_3_2 find v(xmacro.xslice2.inp) at=$&tsae_3
meas tran inn_3_2 find v(xmacro.xslice2.inn) at=$&tsae_3
let dv = -1*(bl_3_2 - blb_3_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_3_2 - inn_3_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_3_3 find v(xmacro.bl15) at=$&tsae_3
meas tran blb_3_3 find v(xmacro.blb15) at=$&tsae_3
meas tran inp_3_3 find v(xmacro.xslice3.inp) at=$&tsae_3
meas tran inn_3_3 find v(xmacro.xslice3.inn) at=$&tsae_3
let dv = -1*(bl_3_3 - blb_3_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_3_3 - inn_3_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran tsae_7 when v(xmacro.sae)=half rise=1 td=160n
let sae_7 = tsae_7 - 160e-9
meas tran bl_7_0 find v(xmacro.bl3) at=$&tsae_7
meas tran blb_7_0 find v(xmacro.blb3) at=$&tsae_7
meas tran inp_7_0 find v(xmacro.xslice0.inp) at=$&tsae_7
meas tran inn_7_0 find v(xmacro.xslice0.inn) at=$&tsae_7
let dv = -1*(bl_7_0 - blb_7_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_7_0 - inn_7_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_7_1 find v(xmacro.bl7) at=$&tsae_7
meas tran blb_7_1 find v(xmacro.blb7) at=$&tsae_7
meas tran inp_7_1 find v(xmacro.xslice1.inp) at=$&tsae_7
meas tran inn_7_1 find v(xmacro.xslice1.inn) at=$&tsae_7
let dv = -1*(bl_7_1 - blb_7_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_7_1 - inn_7_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_7_2 find v(xmacro.bl11) at=$&tsae_7
meas tran blb_7_2 find v(xmacro.blb11) at=$&tsae_7
meas tran inp_7_2 find v(xmacro.xslice2.inp) at=$&tsae_7
meas tran inn_7_2 find v(xmacro.xslice2.inn) at=$&tsae_7
let dv = -1*(bl_7_2 - blb_7_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_7_2 - inn_7_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_7_3 find v(xmacro.bl15) at=$&tsae_7
meas tran blb_7_3 find v(xmacro.blb15) at=$&tsae_7
meas tran inp_7_3 find v(xmacro.xslice3.inp) at=$&tsae_7
meas tran inn_7_3 find v(xmacro.xslice3.inn) at=$&tsae_7
let dv = -1*(bl_7_3 - blb_7_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = -1*(inp_7_3 - inn_7_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran tsae_8 when v(xmacro.sae)=half rise=1 td=180n
let sae_8 = tsae_8 - 180e-9
meas tran bl_8_0 find v(xmacro.bl2) at=$&tsae_8
meas tran blb_8_0 find v(xmacro.blb2) at=$&tsae_8
meas tran inp_8_0 find v(xmacro.xslice0.inp) at=$&tsae_8
meas tran inn_8_0 find v(xmacro.xslice0.inn) at=$&tsae_8
let dv = 1*(bl_8_0 - blb_8_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_8_0 - inn_8_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_8_1 find v(xmacro.bl6) at=$&tsae_8
meas tran blb_8_1 find v(xmacro.blb6) at=$&tsae_8
meas tran inp_8_1 find v(xmacro.xslice1.inp) at=$&tsae_8
meas tran inn_8_1 find v(xmacro.xslice1.inn) at=$&tsae_8
let dv = 1*(bl_8_1 - blb_8_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_8_1 - inn_8_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_8_2 find v(xmacro.bl10) at=$&tsae_8
meas tran blb_8_2 find v(xmacro.blb10) at=$&tsae_8
meas tran inp_8_2 find v(xmacro.xslice2.inp) at=$&tsae_8
meas tran inn_8_2 find v(xmacro.xslice2.inn) at=$&tsae_8
let dv = 1*(bl_8_2 - blb_8_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_8_2 - inn_8_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_8_3 find v(xmacro.bl14) at=$&tsae_8
meas tran blb_8_3 find v(xmacro.blb14) at=$&tsae_8
meas tran inp_8_3 find v(xmacro.xslice3.inp) at=$&tsae_8
meas tran inn_8_3 find v(xmacro.xslice3.inn) at=$&tsae_8
let dv = 1*(bl_8_3 - blb_8_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_8_3 - inn_8_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran tsae_9 when v(xmacro.sae)=half rise=1 td=200n
let sae_9 = tsae_9 - 200e-9
meas tran bl_9_0 find v(xmacro.bl3) at=$&tsae_9
meas tran blb_9_0 find v(xmacro.blb3) at=$&tsae_9
meas tran inp_9_0 find v(xmacro.xslice0.inp) at=$&tsae_9
meas tran inn_9_0 find v(xmacro.xslice0.inn) at=$&tsae_9
let dv = 1*(bl_9_0 - blb_9_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_9_0 - inn_9_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_9_1 find v(xmacro.bl7) at=$&tsae_9
meas tran blb_9_1 find v(xmacro.blb7) at=$&tsae_9
meas tran inp_9_1 find v(xmacro.xslice1.inp) at=$&tsae_9
meas tran inn_9_1 find v(xmacro.xslice1.inn) at=$&tsae_9
let dv = 1*(bl_9_1 - blb_9_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_9_1 - inn_9_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_9_2 find v(xmacro.bl11) at=$&tsae_9
meas tran blb_9_2 find v(xmacro.blb11) at=$&tsae_9
meas tran inp_9_2 find v(xmacro.xslice2.inp) at=$&tsae_9
meas tran inn_9_2 find v(xmacro.xslice2.inn) at=$&tsae_9
let dv = 1*(bl_9_2 - blb_9_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_9_2 - inn_9_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_9_3 find v(xmacro.bl15) at=$&tsae_9
meas tran blb_9_3 find v(xmacro.blb15) at=$&tsae_9
meas tran inp_9_3 find v(xmacro.xslice3.inp) at=$&tsae_9
meas tran inn_9_3 find v(xmacro.xslice3.inn) at=$&tsae_9
let dv = 1*(bl_9_3 - blb_9_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_9_3 - inn_9_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran tsae_10 when v(xmacro.sae)=half rise=1 td=220n
let sae_10 = tsae_10 - 220e-9
meas tran bl_10_0 find v(xmacro.bl3) at=$&tsae_10
meas tran blb_10_0 find v(xmacro.blb3) at=$&tsae_10
meas tran inp_10_0 find v(xmacro.xslice0.inp) at=$&tsae_10
meas tran inn_10_0 find v(xmacro.xslice0.inn) at=$&tsae_10
let dv = 1*(bl_10_0 - blb_10_0)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_10_0 - inn_10_0)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_10_1 find v(xmacro.bl7) at=$&tsae_10
meas tran blb_10_1 find v(xmacro.blb7) at=$&tsae_10
meas tran inp_10_1 find v(xmacro.xslice1.inp) at=$&tsae_10
meas tran inn_10_1 find v(xmacro.xslice1.inn) at=$&tsae_10
let dv = 1*(bl_10_1 - blb_10_1)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_10_1 - inn_10_1)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_10_2 find v(xmacro.bl11) at=$&tsae_10
meas tran blb_10_2 find v(xmacro.blb11) at=$&tsae_10
meas tran inp_10_2 find v(xmacro.xslice2.inp) at=$&tsae_10
meas tran inn_10_2 find v(xmacro.xslice2.inn) at=$&tsae_10
let dv = 1*(bl_10_2 - blb_10_2)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_10_2 - inn_10_2)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)
meas tran bl_10_3 find v(xmacro.bl15) at=$&tsae_10
meas tran blb_10_3 find v(xmacro.blb15) at=$&tsae_10
meas tran inp_10_3 find v(xmacro.xslice3.inp) at=$&tsae_10
meas tran inn_10_3 find v(xmacro.xslice3.inn) at=$&tsae_10
let dv = 1*(bl_10_3 - blb_10_3)
let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)
let dv = 1*(inp_10_3 - inn_10_3)
let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)

* ACCESS TIME AND READ ENERGY
let t_clk_q = 0
let e_read = 0
meas tran tclk_3 when v(clk)=half rise=1 td=79n
meas tran tq_3_0 when v(dout0)=half cross=1 td=80n
let t = tq_3_0 - tclk_3
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_3_1 when v(dout1)=half cross=1 td=80n
let t = tq_3_1 - tclk_3
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_3_2 when v(dout2)=half cross=1 td=80n
let t = tq_3_2 - tclk_3
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_3_3 when v(dout3)=half cross=1 td=80n
let t = tq_3_3 - tclk_3
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran q_array_3 integ i(varray) from=79.95n to=99.95n
meas tran q_periphery_3 integ i(vperiphery) from=79.95n to=99.95n
meas tran q_sense_3 integ i(vsense) from=79.95n to=99.95n
meas tran q_logic_3 integ i(vlogic) from=79.95n to=99.95n
meas tran q_vdd5_3 integ i(vvdd5) from=79.95n to=99.95n
let e = -(q_array_3 + q_periphery_3 + q_sense_3 + q_logic_3)*vddc - q_vdd5_3*vdd5c
let e_read = e_read + (e - e_read)*(e gt e_read)
meas tran tclk_8 when v(clk)=half rise=1 td=179n
meas tran tq_8_0 when v(dout0)=half cross=1 td=180n
let t = tq_8_0 - tclk_8
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_8_1 when v(dout1)=half cross=1 td=180n
let t = tq_8_1 - tclk_8
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_8_2 when v(dout2)=half cross=1 td=180n
let t = tq_8_2 - tclk_8
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran tq_8_3 when v(dout3)=half cross=1 td=180n
let t = tq_8_3 - tclk_8
let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)
meas tran q_array_8 integ i(varray) from=179.95n to=199.95n
meas tran q_periphery_8 integ i(vperiphery) from=179.95n to=199.95n
meas tran q_sense_8 integ i(vsense) from=179.95n to=199.95n
meas tran q_logic_8 integ i(vlogic) from=179.95n to=199.95n
meas tran q_vdd5_8 integ i(vvdd5) from=179.95n to=199.95n
let e = -(q_array_8 + q_periphery_8 + q_sense_8 + q_logic_8)*vddc - q_vdd5_8*vdd5c
let e_read = e_read + (e - e_read)*(e gt e_read)

* FIGURES
echo "errors = $&errors"
let dv_bl_mv = dv_bl*1e3
let dv_inp_mv = dv_inp*1e3
echo "dv_bl_mv = $&dv_bl_mv"
echo "dv_inp_mv = $&dv_inp_mv"
let t_clk_q_ns = t_clk_q*1e9
echo "t_clk_q_ns = $&t_clk_q_ns"
let e_read_pj = e_read*1e12
echo "e_read_pj = $&e_read_pj"
let e_array_pj = -q_array_3*vddc*1e12
echo "e_array_pj = $&e_array_pj"
let e_periphery_pj = -q_periphery_3*vddc*1e12
echo "e_periphery_pj = $&e_periphery_pj"
let e_sense_pj = -q_sense_3*vddc*1e12
echo "e_sense_pj = $&e_sense_pj"
let e_logic_pj = -q_logic_3*vddc*1e12
echo "e_logic_pj = $&e_logic_pj"
let e_vdd5_pj = -q_vdd5_3*vdd5c*1e12
echo "e_vdd5_pj = $&e_vdd5_pj"
let sae_2_ns = sae_2*1e9
echo "sae_delay_2_ns = $&sae_2_ns"
let sae_3_ns = sae_3*1e9
echo "sae_delay_3_ns = $&sae_3_ns"
let sae_7_ns = sae_7*1e9
echo "sae_delay_7_ns = $&sae_7_ns"
let sae_8_ns = sae_8*1e9
echo "sae_delay_8_ns = $&sae_8_ns"
let sae_9_ns = sae_9*1e9
echo "sae_delay_9_ns = $&sae_9_ns"
let sae_10_ns = sae_10*1e9
echo "sae_delay_10_ns = $&sae_10_ns"
.endc
.end
