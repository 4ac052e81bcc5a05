.subckt kr_test_buffer BUS TEST_OUT IBIAS TEST_EN VBN VDD5 VDD VSS
* unity gain: output to the inverting input
xamp BUS TEST_OUT TEST_OUT IBIAS TEST_EN VBN VDD5 VDD VSS kr_test_buffer_amp
.ends kr_test_buffer

* The amplifier is its own subcircuit so that a testbench can open the
* feedback loop for AC. kr_test_buffer is the only user in the design.
.subckt kr_test_buffer_amp INP INN OUT IBIAS TEST_EN VBN VDD5 VDD VSS

* LEVEL SHIFTER
* core inverter gives the complement of TEST_EN
xinvp enb TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn enb TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-downs see only VDD on the gate; W/L 16 against the W/L 0.21 loads wins at fs_cold
xlsn1 lsb TEST_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
xlsn2 ls enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* weak cross-coupled loads, no static current in either state
xlsp1 lsb ls VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlsp2 ls lsb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ENABLE BUFFERS
xen1p enb5 ls VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xen1n enb5 ls VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xen2p en5 enb5 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xen2n en5 enb5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* BIAS
* 10 uA at 1 uA/um, gm/ID about 7, L = 2 um for output resistance
xbn1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
xbn2 pb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
* PMOS unit: 10 uA at 0.5 uA/um; L = 4 um halves the output conductance
* of the load and tail at ff_hot, and every mirror below repeats it
xbp pb pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* FOLLOWER BIAS
* one fifth of the unit in W/L gives 2 uA. Widths from 1 to 3 um are
* avoided: that model bin adds several uA of drain-to-well current at a
* 4 V drop, which would set VBN instead of the mirror.
xvp VBN pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* the sense slices copy this device as their sinks
xvn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* two units, 20 uA: slew 10 V/us on Cc
xt1 tail pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xt2 tail pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* INPUT PAIR
* 10 uA each at gm/ID 10 (0.31 uA/um), bulk at VDD5 so the body effect
* keeps the pair saturated with the input at 0.3 V
xin1 d1 INN tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33
xin2 d1 INN tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33
xip1 n1 INP tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33
xip2 n1 INP tail VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33

* MIRROR LOAD
* gm/ID about 13 so VGS stays low for the 0.3 V input and VDS,sat below
* 0.15 V; L = 2 um for gain with the output at 0.3 V
xld1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xld2 n1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* OUTPUT STAGE
* six load units against six source units: equal density keeps the
* systematic offset near zero
xo1 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xo2 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xo3 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xo4 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xo5 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xo6 OUT n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49
xs1 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xs2 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xs3 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xs4 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xs5 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
xs6 OUT pb VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41

* COMPENSATION
* 2 pF for GBW near 7 MHz at 10 V/us
xcc OUT nz sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* about 4.4 kOhm, above 1/gm of the output stage, so the zero sits in the
* left half-plane near the output pole
xrz nz n1 VSS sky130_fd_pr__res_high_po w=1.41 l=18

* POWER-DOWN
* while TEST_EN is low the mirrors, the output and VBN are held off
xoffib IBIAS enb5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xoffpb pb en5 VDD5 VDD5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xoffout OUT enb5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xoffvbn VBN enb5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* MISSING-BIAS PULL-DOWN
* A small sink while TEST_EN is high takes the output to VSS when IBIAS is
* open, so the tester's precharged-line check fails plainly.
xpd OUT TEST_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends kr_test_buffer_amp
