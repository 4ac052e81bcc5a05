.subckt kr_sense_slice DL DLB TIP TIN CUT INJ OBS0 OBS1 OBS2 OBS3 VBN BUS SAE DOUT VDD VSS

* AMPLIFIER
xsa INP INN SAE DOUT VDD VSS kr_sense_amp

* CONTROL COMPLEMENTS
xcip cutb CUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin cutb CUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiip injb INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiin injb INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CUT GATES
* The read common mode sits near VDD, where only the PMOS conducts, so the
* PMOS alone is sized for the resistance target with margin at ss_cold.
* The NMOS keeps the gate closed for levels far below VDD.
xcpp DL CUT INP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcpn DLB CUT INN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnp DL cutb INP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcnn DLB cutb INN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INJECT GATES
* Sized as the cut gates. The tail edge kicks INP and INN down by about
* 300 mV in common mode, and mismatch in a gate's resistance turns that into
* a differential, so a 0.84 um inject PMOS moved the offset by up to 5.6 mV
* between the inject and bitline paths.
xipp TIP injb INP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xipn TIN injb INN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp TIP INJ INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn TIN INJ INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SOURCE FOLLOWERS
* Body tied to source (isolated p-well in deep n-well) removes the body
* effect. L = 0.6 um halves the drain-voltage error of L = 0.3 um. The gate
* is bootstrapped by its source while the follower runs, so the observed
* node sees well under its 2 fF of oxide.
xf0 VDD DL fo0 fo0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1 VDD DLB fo1 fo1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2 VDD INP fo2 fo2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3 VDD INN fo3 fo3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FOLLOWER PARKING
* While its OBS bit is low a follower's source is held at VDD rather than
* left floating. The observation bench shows a larger step on a floating
* data line when its gate closes with this device in place.
xh0 fo0 OBS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1 fo1 OBS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2 fo2 OBS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3 fo3 OBS3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FOLLOWER SWITCHES
xw0 fo0 OBS0 sk0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1 fo1 OBS1 sk1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2 fo2 OBS2 sk2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3 fo3 OBS3 sk3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER SINKS
* copies of the 2 x 1 um diode that makes VBN, about 2 uA each
xk0 sk0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk1 sk1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 sk2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 sk3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OBSERVATION GATES
xg0 fo0 BUS OBS0 VDD VSS kr_obs_gate
xg1 fo1 BUS OBS1 VDD VSS kr_obs_gate
xg2 fo2 BUS OBS2 VDD VSS kr_obs_gate
xg3 fo3 BUS OBS3 VDD VSS kr_obs_gate

* WIRE LOADS
cinp INP VSS 2f
cinn INN VSS 2f
cfo0 fo0 VSS 1f
cfo1 fo1 VSS 1f
cfo2 fo2 VSS 1f
cfo3 fo3 VSS 1f
.ends kr_sense_slice
