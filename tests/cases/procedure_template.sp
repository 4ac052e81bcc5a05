Procedure bench template for the command bench tests
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/kr_macro.spice
vclk clk_pin 0 pwl($STIMULUS)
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
vobs0 obs0 0 pwl($STIMULUS)
vobs1 obs1 0 pwl($STIMULUS)
vobs2 obs2 0 pwl($STIMULUS)
vobs3 obs3 0 pwl($STIMULUS)
vobs4 obs4 0 pwl($STIMULUS)
vobs5 obs5 0 pwl($STIMULUS)
vobs6 obs6 0 pwl($STIMULUS)
vobs7 obs7 0 pwl($STIMULUS)
vobs8 obs8 0 pwl($STIMULUS)
vobs9 obs9 0 pwl($STIMULUS)
vobs10 obs10 0 pwl($STIMULUS)
vobs11 obs11 0 pwl($STIMULUS)
vobs12 obs12 0 pwl($STIMULUS)
vobs13 obs13 0 pwl($STIMULUS)
vobs14 obs14 0 pwl($STIMULUS)
vobs15 obs15 0 pwl($STIMULUS)
vcut0 cut0 0 pwl($STIMULUS)
vcut1 cut1 0 pwl($STIMULUS)
vcut2 cut2 0 pwl($STIMULUS)
vcut3 cut3 0 pwl($STIMULUS)
vinj0 inj0 0 pwl($STIMULUS)
vinj1 inj1 0 pwl($STIMULUS)
vinj2 inj2 0 pwl($STIMULUS)
vinj3 inj3 0 pwl($STIMULUS)
vpark park 0 pwl($STIMULUS)
.save v(sae)
.tran 10n 20u
.end
