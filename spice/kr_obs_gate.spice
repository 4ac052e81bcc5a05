.subckt kr_obs_gate IN OUT EN VDD VSS

* ENABLE COMPLEMENT
xip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST SWITCH
xn1 IN EN mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 IN enb mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SHUNT
* sinks the first switch's leakage while off, so an off gate's input
* does not reach the bus
xsh mid enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND SWITCH
* L = 0.5 um cuts the off leakage from the bus into the grounded middle
* node, which fifteen off gates add up at 125 C. The bus drives only the
* buffer's gate, so the higher on-resistance costs nothing at DC.
xn2 mid EN OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 mid enb OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kr_obs_gate
