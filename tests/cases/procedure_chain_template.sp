Procedure chain template for the command bench tests
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vtclk tclk_pin 0 pwl($STIMULUS)
vtsi tsi_pin 0 pwl($STIMULUS)
vtest_en test_en_pin 0 pwl($STIMULUS)
.save v(tso)
.tran 10n 20u
.end
