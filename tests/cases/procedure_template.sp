Procedure bench template for the command bench tests
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/kr_macro.spice
vclk clk_pin 0 pwl($STIMULUS)
vtclk tclk_pin 0 pwl($STIMULUS)
vtsi tsi_pin 0 pwl($STIMULUS)
vtest_en test_en_pin 0 pwl($STIMULUS)
vtest_in_p test_in_p_source 0 pwl($STIMULUS)
rtest_in_p test_in_p_source test_in_p 50
ctest_in_p test_in_p 0 2p
vtest_in_n test_in_n_source 0 pwl($STIMULUS)
rtest_in_n test_in_n_source test_in_n 50
ctest_in_n test_in_n 0 2p
vstrobe strobe 0 pwl($STIMULUS)
vbl0 bl0 0 pwl($STIMULUS)
vbl1 bl1 0 pwl($STIMULUS)
vbl2 bl2 0 pwl($STIMULUS)
vbl3 bl3 0 pwl($STIMULUS)
vblb0 blb0 0 pwl($STIMULUS)
vblb1 blb1 0 pwl($STIMULUS)
vblb2 blb2 0 pwl($STIMULUS)
vblb3 blb3 0 pwl($STIMULUS)
.save v(tso) v(sae)
.tran 10n 20u
.end
