Read current of the cell stack and of the tracking stack against supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.param vsup=1.8
vdd vdd 0 {vsup}
vbl bl 0 {vsup}
xpg bl vdd q 0 sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 ad=0.038 as=0.038 pd=0.82 ps=0.82
xpd q vdd 0 0 sky130_fd_pr__special_nfet_latch w=0.21 l=0.15 ad=0.057 as=0.057 pd=0.96 ps=0.96

.control
set num_threads=1
foreach v 1.62 1.8 1.98
  alterparam vsup=$v
  reset
  op
  let iread = -i(vbl)
  echo "vdd = $v" >> cell_read.txt
  print iread >> cell_read.txt
end
.endc
.end
