.subckt kr_sense_slice DL DLB TIP TIN CUT INJ OBS0 OBS1 OBS2 OBS3 VBN BUS SAE DOUT VDD VSS

* SENSE ENABLE BUFFER
* The amplifier sees SAE four stages late, so the cut and inject gates,
* which open two stages after SAE, are off before the tail pulls and its
* kickback stays on INP and INN. The first stage drives the gate control
* and about 20 fF of wiring on the drawn slice, so it is twice the minimum,
* and the two small stages after it hold saed about 0.1 ns behind cut_off.
xsb1p saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsb1n saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb2p sae2 saeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb2n sae2 saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb3p sae3b sae2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb3n sae3b sae2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the tail and the four 1 x 0.5 um reset gates, about 20 fF
xsb4p saed sae3b VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xsb4n saed sae3b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* AMPLIFIER
xsa INP INN saed DOUT VDD VSS kr_sense_amp

* CONTROL COMPLEMENTS
xcip cutb CUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin cutb CUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE CONTROL
* The cut gates conduct while CUT is low and SAE is low, the inject gates
* while INJ is high and SAE is low, so the amplifier decides on held charge
* in mission mode and in both offset measurements. With CUT low and INJ
* high both stay on whatever SAE does, so TEST_IN can drive and measure a
* data line with the clock stopped high.
* Sized for the 30 fF of wiring that cut_off and inj_off carry on the drawn
* slice, so they rise before saed does.
* cut_off = not((saeb or INJ) and cutb)
xcop1 cut_off cutb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcop2 cut_off saeb cop VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcop3 cop INJ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xcon1 cut_off cutb con VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcon2 con saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcon3 con INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xconp cut_on cut_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xconn cut_on cut_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inj_off = not((saeb or cutb) and INJ)
xiop1 inj_off INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xiop2 inj_off saeb iop VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xiop3 iop cutb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xion1 inj_off INJ ion VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xion2 ion saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xion3 ion cutb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xionp inj_on inj_off VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xionn inj_on inj_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CUT GATES
* The read common mode sits near VDD, where only the PMOS conducts, so the
* PMOS alone is sized for the resistance target with margin at ss_cold.
* The NMOS keeps the gate closed for levels far below VDD.
xcpp DL cut_off INP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcpn DLB cut_off INN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcgp DL cut_on INP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcgn DLB cut_on INN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INJECT GATES
* Sized as the cut gates. The tail edge kicks INP and INN down by about
* 300 mV in common mode, and mismatch in a gate's resistance turns that into
* a differential, so a 0.84 um inject PMOS moved the offset by up to 5.6 mV
* between the inject and bitline paths.
xipp TIP inj_off INP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipn TIN inj_off INN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xigp TIP inj_on INP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xign TIN inj_on INN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SOURCE FOLLOWERS
* Body tied to source (isolated p-well in deep n-well) removes the body
* effect. 0.84 x 0.6 um halves the threshold spread of the first cut's
* 0.42 x 0.6 um device while its 4 fF of gate, mostly bootstrapped, stays
* small beside INP. The tester calibrates each follower at two levels, so
* its spread costs range, not accuracy.
xf0 VDD DL fo0 fo0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf1 VDD DLB fo1 fo1 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf2 VDD INP fo2 fo2 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf3 VDD INN fo3 fo3 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FOLLOWER SINKS
* Copies of the 2 x 1 um diode that makes VBN, about 2 uA each. They run
* whenever VBN is up (TEST_EN high), with no switch, so a follower's source
* and body stay put when its observation gate opens or closes.
xk0 fo0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 fo1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 fo2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 fo3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OBSERVATION GATES
xg0 fo0 BUS OBS0 VDD VSS kr_obs_gate
xg1 fo1 BUS OBS1 VDD VSS kr_obs_gate
xg2 fo2 BUS OBS2 VDD VSS kr_obs_gate
xg3 fo3 BUS OBS3 VDD VSS kr_obs_gate
.ends kr_sense_slice
