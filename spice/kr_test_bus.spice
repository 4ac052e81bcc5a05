.subckt kr_test_bus BUS PARK VSS

* PARK
* L = 0.5 um keeps the off leakage into the bus a few nA at ff_hot
xpark BUS PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOAD
* about 150 um of met2 across the four slices to the buffer, at 0.2 fF/um
cwire BUS VSS 30f
.ends kr_test_bus
