* gm/ID sweep of nfet_g5v0d10v5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* W = 10 um, drain 1.0 V from the source
vd1 d1 0 1.0
x1 d1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd2 d2 0 1.0
x2 d2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd3 d3 0 1.0
x3 d3 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vd4 d4 0 1.0
x4 d4 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vg g 0 0.5
.dc vg 0.2 2.0 0.005

.control
set num_threads=1
save all @m.x1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x2.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x2.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x3.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x3.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x4.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.x4.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.x4.msky130_fd_pr__nfet_g5v0d10v5[vth]
run

* L = 0.5 um
let id = abs(@m.x1.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmid = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm]/id
let gain = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.x1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let jd = id/10e-6
let vgs = v(g)
let vt = abs(@m.x1.msky130_fd_pr__nfet_g5v0d10v5[vth])
echo L = 0.5
meas dc vgs_6 find vgs when gmid=6
meas dc jd_6 find jd when gmid=6
meas dc gain_6 find gain when gmid=6
meas dc vt_6 find vt when gmid=6
meas dc vgs_10 find vgs when gmid=10
meas dc jd_10 find jd when gmid=10
meas dc gain_10 find gain when gmid=10
meas dc vt_10 find vt when gmid=10
meas dc vgs_14 find vgs when gmid=14
meas dc jd_14 find jd when gmid=14
meas dc gain_14 find gain when gmid=14
meas dc vt_14 find vt when gmid=14
meas dc vgs_18 find vgs when gmid=18
meas dc jd_18 find jd when gmid=18
meas dc gain_18 find gain when gmid=18
meas dc vt_18 find vt when gmid=18

* L = 1 um
let id = abs(@m.x2.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmid = @m.x2.msky130_fd_pr__nfet_g5v0d10v5[gm]/id
let gain = @m.x2.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.x2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let jd = id/10e-6
let vgs = v(g)
let vt = abs(@m.x2.msky130_fd_pr__nfet_g5v0d10v5[vth])
echo L = 1
meas dc vgs_6 find vgs when gmid=6
meas dc jd_6 find jd when gmid=6
meas dc gain_6 find gain when gmid=6
meas dc vt_6 find vt when gmid=6
meas dc vgs_10 find vgs when gmid=10
meas dc jd_10 find jd when gmid=10
meas dc gain_10 find gain when gmid=10
meas dc vt_10 find vt when gmid=10
meas dc vgs_14 find vgs when gmid=14
meas dc jd_14 find jd when gmid=14
meas dc gain_14 find gain when gmid=14
meas dc vt_14 find vt when gmid=14
meas dc vgs_18 find vgs when gmid=18
meas dc jd_18 find jd when gmid=18
meas dc gain_18 find gain when gmid=18
meas dc vt_18 find vt when gmid=18

* L = 2 um
let id = abs(@m.x3.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmid = @m.x3.msky130_fd_pr__nfet_g5v0d10v5[gm]/id
let gain = @m.x3.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.x3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let jd = id/10e-6
let vgs = v(g)
let vt = abs(@m.x3.msky130_fd_pr__nfet_g5v0d10v5[vth])
echo L = 2
meas dc vgs_6 find vgs when gmid=6
meas dc jd_6 find jd when gmid=6
meas dc gain_6 find gain when gmid=6
meas dc vt_6 find vt when gmid=6
meas dc vgs_10 find vgs when gmid=10
meas dc jd_10 find jd when gmid=10
meas dc gain_10 find gain when gmid=10
meas dc vt_10 find vt when gmid=10
meas dc vgs_14 find vgs when gmid=14
meas dc jd_14 find jd when gmid=14
meas dc gain_14 find gain when gmid=14
meas dc vt_14 find vt when gmid=14
meas dc vgs_18 find vgs when gmid=18
meas dc jd_18 find jd when gmid=18
meas dc gain_18 find gain when gmid=18
meas dc vt_18 find vt when gmid=18

* L = 4 um
let id = abs(@m.x4.msky130_fd_pr__nfet_g5v0d10v5[id])
let gmid = @m.x4.msky130_fd_pr__nfet_g5v0d10v5[gm]/id
let gain = @m.x4.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.x4.msky130_fd_pr__nfet_g5v0d10v5[gds]
let jd = id/10e-6
let vgs = v(g)
let vt = abs(@m.x4.msky130_fd_pr__nfet_g5v0d10v5[vth])
echo L = 4
meas dc vgs_6 find vgs when gmid=6
meas dc jd_6 find jd when gmid=6
meas dc gain_6 find gain when gmid=6
meas dc vt_6 find vt when gmid=6
meas dc vgs_10 find vgs when gmid=10
meas dc jd_10 find jd when gmid=10
meas dc gain_10 find gain when gmid=10
meas dc vt_10 find vt when gmid=10
meas dc vgs_14 find vgs when gmid=14
meas dc jd_14 find jd when gmid=14
meas dc gain_14 find gain when gmid=14
meas dc vt_14 find vt when gmid=14
meas dc vgs_18 find vgs when gmid=18
meas dc jd_18 find jd when gmid=18
meas dc gain_18 find gain when gmid=18
meas dc vt_18 find vt when gmid=18
.endc
.end
