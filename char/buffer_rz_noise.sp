* noise and value of the nulling resistor (res_high_po, W = 1.41 um, L = 18 um)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vin in 0 dc 1 ac 1
xrz in out 0 sky130_fd_pr__res_high_po w=1.41 l=18
* noiseless 1 MOhm to ground, so the output noise is the resistor's own
rsense out 0 1meg noisy=0

.control
set num_threads=1
op
let r_ohm = 1e6*(v(in)-v(out))/v(out)
let share = 1e6/(1e6+r_ohm)
set r_ohm = $&r_ohm
set share = $&share
print r_ohm

* output noise against sqrt(4kTR), divided by the sense resistor
noise v(out) vin dec 1 1e3 1e4
setplot noise1
let expected = sqrt(4*1.380649e-23*300.15*$r_ohm)*$share
let ratio = onoise_spectrum[0]/expected
print onoise_spectrum[0] expected ratio
.endc
.end
