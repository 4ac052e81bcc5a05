.subckt kr_sense_amp INP INN SAE DOUT VDD VSS

* TAIL
* A 1 um tail slows the integration phase, so the input pair builds more
* differential before the latch takes over and latch mismatch counts less.
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* 2.16 um2 each: the kit scales nfet_01v8 threshold mismatch by a factor that
* grows at short L and narrow W, so 6 x 0.36 keeps one device near 2.5 mV
xinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.36 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CROSS-COUPLED PAIRS
* INP above INN pulls outn low first. 1 um2 each keeps the latch share of
* the offset below the input pair's.
xlnp outn outp dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outp outn dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* All four internal nodes return to VDD while SAE is low. The reset devices
* still conduct while the tail turns on, so their threshold mismatch enters
* the offset directly. At 0.42 x 0.15 um they gave about 13 mV of offset
* sigma, and 1 x 0.5 um cuts each device's spread from 19 to 7 mV.
xrop outn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xron outp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* A NAND latch on outp and outn loaded them by its stored bit, through the
* Miller charge of whichever NAND output rose during the common-mode dip,
* and moved the threshold 2.4 mV towards the last decision. These inverters
* switch near 0.74 V, below that dip, so outp and outn see the same load
* whatever the latch holds.
xisp sn outn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xisn sn outn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xirp rn outp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirn rn outp VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SR LATCH
* NOR pair, set by sn high. Both inputs are low during reset, so the last
* read is held. q and qb rise through two PMOS in series, the slow edge, so
* the PMOS are twice the NMOS width. Each output drives about 6 fF of wire
* on the drawn slice, and qb also drives the DOUT driver.
xs1pa s1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs1pb q rn s1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs1na q rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xs1nb q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xs2pa s2 q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs2pb qb sn s2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs2na qb sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xs2nb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* OUTPUT DRIVER
* DOUT is 1 when INP is above INN. Sized for a buf_2 input and 10 fF of route.
xdop DOUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xdon DOUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends kr_sense_amp
