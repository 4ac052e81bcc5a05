Procedure bench template for the command bench tests
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/kr_macro.spice
vclk clk_pin 0 0
vtclk tclk_pin 0 0
vtsi tsi_pin 0 0
vtest_en test_en_pin 0 0
vtest_in_p test_in_p_pin 0 0
vtest_in_n test_in_n_pin 0 0
vbl0 bl0 0 0
vbl1 bl1 0 0
vbl2 bl2 0 0
vbl3 bl3 0 0
vblb0 blb0 0 0
vblb1 blb1 0 0
vblb2 blb2 0 0
vblb3 blb3 0 0
.tran 10p 20u
.end
