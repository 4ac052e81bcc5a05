Kilrow sense amplifier threshold mismatch of its devices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* turn on the kit's mismatch draw on top of the typical section
.param MC_MM_SWITCH=1
.option seed=1
vdd vdd 0 1.8

* INPUT 6 x 0.36 um at 20 uA
iinput0 vdd input0 2e-05
xinput0 input0 input0 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput1 vdd input1 2e-05
xinput1 input1 input1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput2 vdd input2 2e-05
xinput2 input2 input2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput3 vdd input3 2e-05
xinput3 input3 input3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput4 vdd input4 2e-05
xinput4 input4 input4 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput5 vdd input5 2e-05
xinput5 input5 input5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput6 vdd input6 2e-05
xinput6 input6 input6 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput7 vdd input7 2e-05
xinput7 input7 input7 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput8 vdd input8 2e-05
xinput8 input8 input8 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput9 vdd input9 2e-05
xinput9 input9 input9 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput10 vdd input10 2e-05
xinput10 input10 input10 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput11 vdd input11 2e-05
xinput11 input11 input11 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput12 vdd input12 2e-05
xinput12 input12 input12 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput13 vdd input13 2e-05
xinput13 input13 input13 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput14 vdd input14 2e-05
xinput14 input14 input14 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput15 vdd input15 2e-05
xinput15 input15 input15 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput16 vdd input16 2e-05
xinput16 input16 input16 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput17 vdd input17 2e-05
xinput17 input17 input17 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput18 vdd input18 2e-05
xinput18 input18 input18 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput19 vdd input19 2e-05
xinput19 input19 input19 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput20 vdd input20 2e-05
xinput20 input20 input20 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput21 vdd input21 2e-05
xinput21 input21 input21 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput22 vdd input22 2e-05
xinput22 input22 input22 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput23 vdd input23 2e-05
xinput23 input23 input23 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput24 vdd input24 2e-05
xinput24 input24 input24 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput25 vdd input25 2e-05
xinput25 input25 input25 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput26 vdd input26 2e-05
xinput26 input26 input26 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput27 vdd input27 2e-05
xinput27 input27 input27 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput28 vdd input28 2e-05
xinput28 input28 input28 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput29 vdd input29 2e-05
xinput29 input29 input29 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput30 vdd input30 2e-05
xinput30 input30 input30 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput31 vdd input31 2e-05
xinput31 input31 input31 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput32 vdd input32 2e-05
xinput32 input32 input32 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput33 vdd input33 2e-05
xinput33 input33 input33 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput34 vdd input34 2e-05
xinput34 input34 input34 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput35 vdd input35 2e-05
xinput35 input35 input35 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput36 vdd input36 2e-05
xinput36 input36 input36 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput37 vdd input37 2e-05
xinput37 input37 input37 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput38 vdd input38 2e-05
xinput38 input38 input38 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
iinput39 vdd input39 2e-05
xinput39 input39 input39 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCHN 2 x 0.5 um at 20 uA
ilatchn0 vdd latchn0 2e-05
xlatchn0 latchn0 latchn0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn1 vdd latchn1 2e-05
xlatchn1 latchn1 latchn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn2 vdd latchn2 2e-05
xlatchn2 latchn2 latchn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn3 vdd latchn3 2e-05
xlatchn3 latchn3 latchn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn4 vdd latchn4 2e-05
xlatchn4 latchn4 latchn4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn5 vdd latchn5 2e-05
xlatchn5 latchn5 latchn5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn6 vdd latchn6 2e-05
xlatchn6 latchn6 latchn6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn7 vdd latchn7 2e-05
xlatchn7 latchn7 latchn7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn8 vdd latchn8 2e-05
xlatchn8 latchn8 latchn8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn9 vdd latchn9 2e-05
xlatchn9 latchn9 latchn9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn10 vdd latchn10 2e-05
xlatchn10 latchn10 latchn10 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn11 vdd latchn11 2e-05
xlatchn11 latchn11 latchn11 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn12 vdd latchn12 2e-05
xlatchn12 latchn12 latchn12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn13 vdd latchn13 2e-05
xlatchn13 latchn13 latchn13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn14 vdd latchn14 2e-05
xlatchn14 latchn14 latchn14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn15 vdd latchn15 2e-05
xlatchn15 latchn15 latchn15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn16 vdd latchn16 2e-05
xlatchn16 latchn16 latchn16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn17 vdd latchn17 2e-05
xlatchn17 latchn17 latchn17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn18 vdd latchn18 2e-05
xlatchn18 latchn18 latchn18 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn19 vdd latchn19 2e-05
xlatchn19 latchn19 latchn19 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn20 vdd latchn20 2e-05
xlatchn20 latchn20 latchn20 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn21 vdd latchn21 2e-05
xlatchn21 latchn21 latchn21 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn22 vdd latchn22 2e-05
xlatchn22 latchn22 latchn22 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn23 vdd latchn23 2e-05
xlatchn23 latchn23 latchn23 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn24 vdd latchn24 2e-05
xlatchn24 latchn24 latchn24 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn25 vdd latchn25 2e-05
xlatchn25 latchn25 latchn25 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn26 vdd latchn26 2e-05
xlatchn26 latchn26 latchn26 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn27 vdd latchn27 2e-05
xlatchn27 latchn27 latchn27 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn28 vdd latchn28 2e-05
xlatchn28 latchn28 latchn28 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn29 vdd latchn29 2e-05
xlatchn29 latchn29 latchn29 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn30 vdd latchn30 2e-05
xlatchn30 latchn30 latchn30 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn31 vdd latchn31 2e-05
xlatchn31 latchn31 latchn31 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn32 vdd latchn32 2e-05
xlatchn32 latchn32 latchn32 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn33 vdd latchn33 2e-05
xlatchn33 latchn33 latchn33 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn34 vdd latchn34 2e-05
xlatchn34 latchn34 latchn34 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn35 vdd latchn35 2e-05
xlatchn35 latchn35 latchn35 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn36 vdd latchn36 2e-05
xlatchn36 latchn36 latchn36 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn37 vdd latchn37 2e-05
xlatchn37 latchn37 latchn37 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn38 vdd latchn38 2e-05
xlatchn38 latchn38 latchn38 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchn39 vdd latchn39 2e-05
xlatchn39 latchn39 latchn39 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCHP 2 x 0.5 um at 20 uA
ilatchp0 latchp0 0 2e-05
xlatchp0 latchp0 latchp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp1 latchp1 0 2e-05
xlatchp1 latchp1 latchp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp2 latchp2 0 2e-05
xlatchp2 latchp2 latchp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp3 latchp3 0 2e-05
xlatchp3 latchp3 latchp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp4 latchp4 0 2e-05
xlatchp4 latchp4 latchp4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp5 latchp5 0 2e-05
xlatchp5 latchp5 latchp5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp6 latchp6 0 2e-05
xlatchp6 latchp6 latchp6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp7 latchp7 0 2e-05
xlatchp7 latchp7 latchp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp8 latchp8 0 2e-05
xlatchp8 latchp8 latchp8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp9 latchp9 0 2e-05
xlatchp9 latchp9 latchp9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp10 latchp10 0 2e-05
xlatchp10 latchp10 latchp10 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp11 latchp11 0 2e-05
xlatchp11 latchp11 latchp11 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp12 latchp12 0 2e-05
xlatchp12 latchp12 latchp12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp13 latchp13 0 2e-05
xlatchp13 latchp13 latchp13 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp14 latchp14 0 2e-05
xlatchp14 latchp14 latchp14 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp15 latchp15 0 2e-05
xlatchp15 latchp15 latchp15 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp16 latchp16 0 2e-05
xlatchp16 latchp16 latchp16 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp17 latchp17 0 2e-05
xlatchp17 latchp17 latchp17 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp18 latchp18 0 2e-05
xlatchp18 latchp18 latchp18 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp19 latchp19 0 2e-05
xlatchp19 latchp19 latchp19 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp20 latchp20 0 2e-05
xlatchp20 latchp20 latchp20 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp21 latchp21 0 2e-05
xlatchp21 latchp21 latchp21 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp22 latchp22 0 2e-05
xlatchp22 latchp22 latchp22 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp23 latchp23 0 2e-05
xlatchp23 latchp23 latchp23 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp24 latchp24 0 2e-05
xlatchp24 latchp24 latchp24 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp25 latchp25 0 2e-05
xlatchp25 latchp25 latchp25 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp26 latchp26 0 2e-05
xlatchp26 latchp26 latchp26 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp27 latchp27 0 2e-05
xlatchp27 latchp27 latchp27 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp28 latchp28 0 2e-05
xlatchp28 latchp28 latchp28 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp29 latchp29 0 2e-05
xlatchp29 latchp29 latchp29 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp30 latchp30 0 2e-05
xlatchp30 latchp30 latchp30 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp31 latchp31 0 2e-05
xlatchp31 latchp31 latchp31 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp32 latchp32 0 2e-05
xlatchp32 latchp32 latchp32 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp33 latchp33 0 2e-05
xlatchp33 latchp33 latchp33 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp34 latchp34 0 2e-05
xlatchp34 latchp34 latchp34 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp35 latchp35 0 2e-05
xlatchp35 latchp35 latchp35 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp36 latchp36 0 2e-05
xlatchp36 latchp36 latchp36 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp37 latchp37 0 2e-05
xlatchp37 latchp37 latchp37 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp38 latchp38 0 2e-05
xlatchp38 latchp38 latchp38 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ilatchp39 latchp39 0 2e-05
xlatchp39 latchp39 latchp39 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET 1 x 0.5 um at 5 uA
ireset0 reset0 0 5e-06
xreset0 reset0 reset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset1 reset1 0 5e-06
xreset1 reset1 reset1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset2 reset2 0 5e-06
xreset2 reset2 reset2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset3 reset3 0 5e-06
xreset3 reset3 reset3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset4 reset4 0 5e-06
xreset4 reset4 reset4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset5 reset5 0 5e-06
xreset5 reset5 reset5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset6 reset6 0 5e-06
xreset6 reset6 reset6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset7 reset7 0 5e-06
xreset7 reset7 reset7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset8 reset8 0 5e-06
xreset8 reset8 reset8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset9 reset9 0 5e-06
xreset9 reset9 reset9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset10 reset10 0 5e-06
xreset10 reset10 reset10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset11 reset11 0 5e-06
xreset11 reset11 reset11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset12 reset12 0 5e-06
xreset12 reset12 reset12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset13 reset13 0 5e-06
xreset13 reset13 reset13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset14 reset14 0 5e-06
xreset14 reset14 reset14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset15 reset15 0 5e-06
xreset15 reset15 reset15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset16 reset16 0 5e-06
xreset16 reset16 reset16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset17 reset17 0 5e-06
xreset17 reset17 reset17 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset18 reset18 0 5e-06
xreset18 reset18 reset18 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset19 reset19 0 5e-06
xreset19 reset19 reset19 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset20 reset20 0 5e-06
xreset20 reset20 reset20 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset21 reset21 0 5e-06
xreset21 reset21 reset21 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset22 reset22 0 5e-06
xreset22 reset22 reset22 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset23 reset23 0 5e-06
xreset23 reset23 reset23 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset24 reset24 0 5e-06
xreset24 reset24 reset24 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset25 reset25 0 5e-06
xreset25 reset25 reset25 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset26 reset26 0 5e-06
xreset26 reset26 reset26 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset27 reset27 0 5e-06
xreset27 reset27 reset27 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset28 reset28 0 5e-06
xreset28 reset28 reset28 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset29 reset29 0 5e-06
xreset29 reset29 reset29 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset30 reset30 0 5e-06
xreset30 reset30 reset30 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset31 reset31 0 5e-06
xreset31 reset31 reset31 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset32 reset32 0 5e-06
xreset32 reset32 reset32 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset33 reset33 0 5e-06
xreset33 reset33 reset33 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset34 reset34 0 5e-06
xreset34 reset34 reset34 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset35 reset35 0 5e-06
xreset35 reset35 reset35 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset36 reset36 0 5e-06
xreset36 reset36 reset36 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset37 reset37 0 5e-06
xreset37 reset37 reset37 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset38 reset38 0 5e-06
xreset38 reset38 reset38 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ireset39 reset39 0 5e-06
xreset39 reset39 reset39 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESETMIN 0.42 x 0.15 um at 5 uA
iresetmin0 resetmin0 0 5e-06
xresetmin0 resetmin0 resetmin0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin1 resetmin1 0 5e-06
xresetmin1 resetmin1 resetmin1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin2 resetmin2 0 5e-06
xresetmin2 resetmin2 resetmin2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin3 resetmin3 0 5e-06
xresetmin3 resetmin3 resetmin3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin4 resetmin4 0 5e-06
xresetmin4 resetmin4 resetmin4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin5 resetmin5 0 5e-06
xresetmin5 resetmin5 resetmin5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin6 resetmin6 0 5e-06
xresetmin6 resetmin6 resetmin6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin7 resetmin7 0 5e-06
xresetmin7 resetmin7 resetmin7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin8 resetmin8 0 5e-06
xresetmin8 resetmin8 resetmin8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin9 resetmin9 0 5e-06
xresetmin9 resetmin9 resetmin9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin10 resetmin10 0 5e-06
xresetmin10 resetmin10 resetmin10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin11 resetmin11 0 5e-06
xresetmin11 resetmin11 resetmin11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin12 resetmin12 0 5e-06
xresetmin12 resetmin12 resetmin12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin13 resetmin13 0 5e-06
xresetmin13 resetmin13 resetmin13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin14 resetmin14 0 5e-06
xresetmin14 resetmin14 resetmin14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin15 resetmin15 0 5e-06
xresetmin15 resetmin15 resetmin15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin16 resetmin16 0 5e-06
xresetmin16 resetmin16 resetmin16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin17 resetmin17 0 5e-06
xresetmin17 resetmin17 resetmin17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin18 resetmin18 0 5e-06
xresetmin18 resetmin18 resetmin18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin19 resetmin19 0 5e-06
xresetmin19 resetmin19 resetmin19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin20 resetmin20 0 5e-06
xresetmin20 resetmin20 resetmin20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin21 resetmin21 0 5e-06
xresetmin21 resetmin21 resetmin21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin22 resetmin22 0 5e-06
xresetmin22 resetmin22 resetmin22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin23 resetmin23 0 5e-06
xresetmin23 resetmin23 resetmin23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin24 resetmin24 0 5e-06
xresetmin24 resetmin24 resetmin24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin25 resetmin25 0 5e-06
xresetmin25 resetmin25 resetmin25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin26 resetmin26 0 5e-06
xresetmin26 resetmin26 resetmin26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin27 resetmin27 0 5e-06
xresetmin27 resetmin27 resetmin27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin28 resetmin28 0 5e-06
xresetmin28 resetmin28 resetmin28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin29 resetmin29 0 5e-06
xresetmin29 resetmin29 resetmin29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin30 resetmin30 0 5e-06
xresetmin30 resetmin30 resetmin30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin31 resetmin31 0 5e-06
xresetmin31 resetmin31 resetmin31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin32 resetmin32 0 5e-06
xresetmin32 resetmin32 resetmin32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin33 resetmin33 0 5e-06
xresetmin33 resetmin33 resetmin33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin34 resetmin34 0 5e-06
xresetmin34 resetmin34 resetmin34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin35 resetmin35 0 5e-06
xresetmin35 resetmin35 resetmin35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin36 resetmin36 0 5e-06
xresetmin36 resetmin36 resetmin36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin37 resetmin37 0 5e-06
xresetmin37 resetmin37 resetmin37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin38 resetmin38 0 5e-06
xresetmin38 resetmin38 resetmin38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
iresetmin39 resetmin39 0 5e-06
xresetmin39 resetmin39 resetmin39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
op
* INPUT
let sum = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let vgs = v(input$k)
  let sum = sum + vgs
  let sumsq = sumsq + vgs * vgs
end
let input_vgs_mean = sum / 40
let input_sigma_mv = 1000 * sqrt((sumsq - sum * sum / 40) / 39)
print input_vgs_mean input_sigma_mv
* LATCHN
let sum = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let vgs = v(latchn$k)
  let sum = sum + vgs
  let sumsq = sumsq + vgs * vgs
end
let latchn_vgs_mean = sum / 40
let latchn_sigma_mv = 1000 * sqrt((sumsq - sum * sum / 40) / 39)
print latchn_vgs_mean latchn_sigma_mv
* LATCHP
let sum = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let vgs = 1.8 - v(latchp$k)
  let sum = sum + vgs
  let sumsq = sumsq + vgs * vgs
end
let latchp_vgs_mean = sum / 40
let latchp_sigma_mv = 1000 * sqrt((sumsq - sum * sum / 40) / 39)
print latchp_vgs_mean latchp_sigma_mv
* RESET
let sum = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let vgs = 1.8 - v(reset$k)
  let sum = sum + vgs
  let sumsq = sumsq + vgs * vgs
end
let reset_vgs_mean = sum / 40
let reset_sigma_mv = 1000 * sqrt((sumsq - sum * sum / 40) / 39)
print reset_vgs_mean reset_sigma_mv
* RESETMIN
let sum = 0
let sumsq = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let vgs = 1.8 - v(resetmin$k)
  let sum = sum + vgs
  let sumsq = sumsq + vgs * vgs
end
let resetmin_vgs_mean = sum / 40
let resetmin_sigma_mv = 1000 * sqrt((sumsq - sum * sum / 40) / 39)
print resetmin_vgs_mean resetmin_sigma_mv
.endc
.end
