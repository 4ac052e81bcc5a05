Kilrow column leakage through the inject path
.include $ROOT/spice/kr_array.spice
.include $ROOT/spice/kr_sense_slice.spice
.include $ROOT/spice/kr_macro.spice
.include $ROOT/build/logic/kr_logic.spice
.csparam vddc={vdd}
.csparam defect_gate=0.7

* SUPPLIES
vcore vdd 0 {vdd}
vvdd5 vdd5 0 {vdd5}
vbench vbench 0 {vdd}

* TEST PINS
* The token is parked on OBS[15] before the read, where it only turns on a
* follower. After the read eight more pulses take it through CUT[0..3] and
* INJ[0..2] to INJ[3], with CUT[3] clear.
vtest_en test_en_source 0 pwl(0 0 20n 0 20.1n {vdd})
xtest_en test_en_source 0 0 vbench vbench test_en sky130_fd_sc_hd__buf_2
vtclk tclk_source 0 pwl(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd}
+ 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n
+ 0 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0 220n 0 220.1n
+ {vdd} 230n {vdd} 230.1n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 280n 0 280.1n {vdd} 290n {vdd} 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0
+ 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 400n 0 400.1n {vdd} 410n
+ {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd} 430.1n 0 440n 0 440.1n {vdd} 450n {vdd} 450.1n 0
+ 460n 0 460.1n {vdd} 470n {vdd} 470.1n 0 480n 0 480.1n {vdd} 490n {vdd} 490.1n 0 500n 0 500.1n
+ {vdd} 510n {vdd} 510.1n 0 520n 0 520.1n {vdd} 530n {vdd} 530.1n 0 540n 0 540.1n {vdd} 550n {vdd}
+ 550.1n 0)
xtclk tclk_source 0 0 vbench vbench tclk sky130_fd_sc_hd__buf_2
vtsi tsi_source 0 pwl(0 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0)
xtsi tsi_source 0 0 vbench vbench tsi sky130_fd_sc_hd__buf_2

* CLOCK AND INPUTS
* one read of row 15 at column address 3, then the clock stops high
vclk clk_source 0 pwl(0 0 380n 0 380.1n {vdd})
xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vwe we_source 0 pwl(0 0)
xwe we_source 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
vaddress address_source 0 {vdd}
xa0 address_source 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xa1 address_source 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xa2 address_source 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xa3 address_source 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xa4 address_source 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
xa5 address_source 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
vdin0 din0_source 0 0
vdin1 din1_source 0 0
vdin2 din2_source 0 0
vdin3 din3_source 0 0
xdin0 din0_source 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xdin1 din1_source 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xdin2 din2_source 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xdin3 din3_source 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* TESTER
vtest_in_p test_in_p_source 0 {vdd-0.05}
vtest_in_n test_in_n_source 0 {vdd-0.05}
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

* BENCH DEFECT MODEL
* A leaky column is modelled by a kit NMOS from BL15 to ground. Its gate
* sits at 0 V for the good column (27 pA at ff_hot) and at defect_gate for
* the leaky one, where it draws about 1.95 uA at ff_hot with BL15 at
* VDD less 50 mV. It is part of the bench, not of the design.
xdefect xmacro.bl15 defect_gate_node 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vdefect defect_gate_node 0 dc 0

* BACKGROUND
* as in the macro bench: every cell of column 15 holds 0 on its BL side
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

* KLU gives the figures of the default solver in less time. The step limit
* stays at 2 ns, because 10 ns steps leave trapezoidal ringing of about
* 170 nA on the TEST_IN currents.
.option klu
.tran 2n 2550n
.save v(tso) v(xmacro.cut3) v(xmacro.inj2) v(xmacro.inj3) v(xmacro.bl15) v(xmacro.blb15)
+ v(test_in_p) v(test_in_n) i(vtest_in_p) i(vtest_in_n)

.control
set num_threads=1
let half = vddc/2

* GOOD AND LEAKY COLUMN
* The second run changes only the defect's gate bias. Results are kept in
* shell variables, because each run has its own plot.
foreach run 0 1
  if $run eq 1
    alter vdefect dc = $&defect_gate
  end
  tran 2n 2550n

  * token on INJ[3] alone
  let tso_end = 1e30
  let cut3_end = 1e30
  let inj2_end = 1e30
  let inj3_end = 1e30
  meas tran tso_end find v(tso) at=2540n
  meas tran cut3_end find v(xmacro.cut3) at=2540n
  meas tran inj2_end find v(xmacro.inj2) at=2540n
  meas tran inj3_end find v(xmacro.inj3) at=2540n
  let missing = (tso_end gt 1e29) + (cut3_end gt 1e29) + (inj2_end gt 1e29) + (inj3_end gt 1e29)
  let chain_errors = (tso_end lt half) + (cut3_end gt half) + (inj2_end gt half) + (inj3_end lt half)

  * settled pin currents, with an earlier window as a settling check
  let ip_late = 1e30
  let in_late = 1e30
  let ip_early = 1e30
  let in_early = 1e30
  meas tran ip_late avg i(vtest_in_p) from=2350n to=2550n
  meas tran in_late avg i(vtest_in_n) from=2350n to=2550n
  meas tran ip_early avg i(vtest_in_p) from=1550n to=1750n
  meas tran in_early avg i(vtest_in_n) from=1550n to=1750n
  let missing = missing + (ip_late gt 1e29) + (in_late gt 1e29) + (ip_early gt 1e29) + (in_early gt 1e29)
  let p_na = -1e9*ip_late
  let n_na = -1e9*in_late
  let total_na = p_na + n_na
  let early_na = -1e9*(ip_early + in_early)
  if $run eq 0
    set good_missing = $&missing
    set good_chain = $&chain_errors
    set good_na = $&total_na
    set good_p_na = $&p_na
    set good_n_na = $&n_na
    set good_early_na = $&early_na
  else
    set leaky_missing = $&missing
    set leaky_chain = $&chain_errors
    set leaky_na = $&total_na
    set leaky_p_na = $&p_na
    set leaky_n_na = $&n_na
    set leaky_early_na = $&early_na
  end
end

* FIGURES
setplot const
let missing = $good_missing + $leaky_missing
let chain_errors = $good_chain + $leaky_chain
if missing gt 0
  echo "leakage: $&missing measures failed, no figures printed"
else
  if chain_errors gt 0
    echo "leakage: the token did not reach INJ[3] alone, no figures printed"
  else
    let i_good_na = $good_na
    let i_leaky_na = $leaky_na
    let ratio = i_leaky_na/i_good_na
    echo "i_good_na = $&i_good_na"
    echo "i_leaky_na = $&i_leaky_na"
    echo "ratio = $&ratio"
    echo "i_good_p_na = $good_p_na"
    echo "i_good_n_na = $good_n_na"
    echo "i_leaky_p_na = $leaky_p_na"
    echo "i_leaky_n_na = $leaky_n_na"
    echo "i_good_early_na = $good_early_na"
    echo "i_leaky_early_na = $leaky_early_na"
  end
end
.endc
.end
