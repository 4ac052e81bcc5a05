.subckt kr_precharge PCH_B BL BLB VDD

* Minimum width restores a full write swing well within the 10 ns low
* phase, and keeps the PCH_B load (charged every cycle) small. There is no
* equaliser, because each line reaches VDD on its own long before the clock
* rises and the PCH_B load is then a third smaller.
xpl BL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr BLB PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kr_precharge
