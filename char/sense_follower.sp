Kilrow sense slice follower gain and cut gate resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/kr_obs_gate.spice
.include ../spice/kr_sense_amp.spice
.include ../spice/kr_sense_slice.spice
.param vdd=1.8

* BIAS
* the test buffer's 2 uA diode, as VBN is made in the macro
vdd vdd 0 {vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SLICE
* DL observed through OBS0, cut and inject gates open, bus into 100 fF
vdl dl 0 {vdd}
vdlb dlb 0 {vdd}
vobs obs 0 {vdd}
xs dl dlb 0 0 vdd 0 obs 0 0 0 vbn bus 0 dout vdd 0 kr_sense_slice
cbus bus 0 100f

* CUT GATE COPY
* the slice's cut gate on its own, at the read common mode
vca ca 0 1.75
vcb cb 0 1.74
xcp ca 0 cb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn ca vdd cb 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
op
let rcut_kohm = abs(0.01 / i(vcb)) / 1000
print rcut_kohm

dc vdl 0 1.8 0.01
let gain = deriv(v(bus))
let shift = v(dl) - v(bus)
meas dc gain_175 find gain at=1.75
meas dc gain_120 find gain at=1.2
meas dc shift_180 find shift at=1.8
meas dc shift_090 find shift at=0.9
meas dc vin_low when gain=0.95 rise=1
let cal_err_090_mv = 1000 * (shift_180 - shift_090)
print cal_err_090_mv
.endc
.end
