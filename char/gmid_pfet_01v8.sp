gm/ID sweep of pfet_01v8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.param lg=0.15
vs s 0 1.8
vd d 0 0.9
vg g 0 0.9
xm d g s s sky130_fd_pr__pfet_01v8 w=1 l={lg} ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
foreach l 0.15 0.3 0.5 1
  alterparam lg=$l
  reset
  dc vg 1.7 0 -0.01
  let id = -i(vs)
  let gm = abs(deriv(id))
  let gm_id = gm/id
  wrdata gmid_pfet_01v8_l$l id gm gm_id
end
.endc
.end
