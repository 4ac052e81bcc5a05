Kilrow sense amplifier input device gm/ID
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* One device for each candidate length at the input width. The drain sits
* at 0.9 V, mid-way through the evaluation phase.
vd d 0 0.9
vg g 0 0
xshort d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.36 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlong d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(g) @m.xshort.msky130_fd_pr__nfet_01v8[gm] @m.xshort.msky130_fd_pr__nfet_01v8[id]
+ @m.xinput.msky130_fd_pr__nfet_01v8[gm] @m.xinput.msky130_fd_pr__nfet_01v8[id]
+ @m.xlong.msky130_fd_pr__nfet_01v8[gm] @m.xlong.msky130_fd_pr__nfet_01v8[id]
dc vg 0.3 1.8 0.05
let gm_short = @m.xshort.msky130_fd_pr__nfet_01v8[gm]
let id_short = @m.xshort.msky130_fd_pr__nfet_01v8[id]
let gm_input = @m.xinput.msky130_fd_pr__nfet_01v8[gm]
let id_input = @m.xinput.msky130_fd_pr__nfet_01v8[id]
let gm_long = @m.xlong.msky130_fd_pr__nfet_01v8[gm]
let id_long = @m.xlong.msky130_fd_pr__nfet_01v8[id]
let gmid_short = gm_short / id_short
let gmid_input = gm_input / id_input
let gmid_long = gm_long / id_long
let jd_input_ua = 1e6 * id_input / 4
print v(g) gmid_short gmid_input gmid_long jd_input_ua

* TAIL START AND MID-EVALUATION
* VGS at the first instant of evaluation, with INP at the read common mode
meas dc gmid_input_start find gmid_input at=1.75
meas dc gmid_input_mid find gmid_input at=1.0
meas dc gmid_input_weak find gmid_input at=0.6
meas dc gmid_short_start find gmid_short at=1.75
meas dc gmid_long_start find gmid_long at=1.75

* GATE CAPACITANCE
op
let cgg_input_ff = 1e15 * @m.xinput.msky130_fd_pr__nfet_01v8[cgg]
print cgg_input_ff
alter vg dc=1.75
op
let cgg_input_on_ff = 1e15 * @m.xinput.msky130_fd_pr__nfet_01v8[cgg]
print cgg_input_on_ff
.endc
.end
