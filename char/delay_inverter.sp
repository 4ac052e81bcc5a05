Fan-out-of-four delay of a minimum core inverter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
vdd vdd 0 1.8
vin a 0 pulse(0 1.8 0.1n 50p 50p 2n 4n)
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 b a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn2 c b 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp3 d c vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
xn3 d c 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14

.control
set num_threads=1
tran 2p 4.2n
meas tran tphl trig v(b) val=0.9 rise=1 targ v(c) val=0.9 fall=1
meas tran tplh trig v(b) val=0.9 fall=1 targ v(c) val=0.9 rise=1
echo "tphl_ps tplh_ps" > delay_inverter.txt
print tphl tplh >> delay_inverter.txt
.endc
.end
