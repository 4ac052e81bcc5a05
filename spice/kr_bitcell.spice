.subckt kr_bitcell BL BLB WL VDD VSS

* ACCESS
* characterised pass size; 0.14 x 0.27 um shared drain
xpg_l BL WL q VSS sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xpg_r BLB WL qb VSS sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82

* LATCH
* pull-down 1.5x the pass width for read stability
xpd_l q qb VSS VSS sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 ad=0.057 as=0.057 pd=0.96 ps=0.96
xpd_r qb q VSS VSS sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 ad=0.057 as=0.057 pd=0.96 ps=0.96
* minimum pull-up so the pass gate wins a write
xpu_l q qb VDD VDD sky130_fd_pr__special_pfet_latch w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xpu_r qb q VDD VDD sky130_fd_pr__special_pfet_latch w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
.ends kr_bitcell
