.subckt kr_write_driver D WDE DL DLB VDD VSS

* DATA COMPLEMENT
xdip db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdin db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN STACKS
* The line is precharged high, so only the low side is driven. The 2 um
* stacks must beat the cell pull-up through the mux at fs_cold.
* WDE is on the device next to the line and the data below it. DIN changes
* at every rising clock edge, and with the data device on top its gate and
* stack node kicked DL and DLB apart by 25 to 40 mV at the start of a read.
xdl_e DL WDE sl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xdl_d sl db VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
xdr_e DLB WDE sr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
xdr_d sr D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
.ends kr_write_driver
