Kilrow sense amplifier resolve time at ss_cold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/kr_sense_amp.spice
.temp -40
.param vdd=1.62

* 150 mV at the inputs, one read of each sign
vdd vdd 0 {vdd}
vp inp 0 pwl(0 {vdd-0.125} 3n {vdd-0.125} 3.1n {vdd-0.05+0.075})
vn inn 0 pwl(0 {vdd-0.05+0.075} 3n {vdd-0.05+0.075} 3.1n {vdd-0.125})
vsae saein 0 pulse(0 {vdd} 1n 100p 100p 1.5n 4n)
xsae saein 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xsa inp inn sae dout vdd 0 kr_sense_amp

* DOUT LOAD
xload dout 0 0 vdd vdd doutl sky130_fd_sc_hd__buf_2
cdout dout 0 10f

.ic v(xsa.q)={vdd} v(xsa.qb)=0
.tran 5p 8n

.control
set num_threads=1
run
let tsae1 = -1
let tsae2 = -1
let tout1 = -1
let tout2 = -1
let tdout1 = -1
let tdout2 = -1
meas tran tsae1 when v(sae)=0.81 rise=1
meas tran tsae2 when v(sae)=0.81 rise=2
meas tran tout1 when v(xsa.outp)=0.81 fall=1
meas tran tout2 when v(xsa.outn)=0.81 fall=1
meas tran tdout1 when v(dout)=0.81 fall=1
meas tran tdout2 when v(dout)=0.81 rise=1
if tsae1 < 0 | tsae2 < 0 | tout1 < 0 | tout2 < 0 | tdout1 < 0 | tdout2 < 0
  echo "a resolve measure is missing"
else
  let resolve_ns = 1e9 * max(tout1 - tsae1, tout2 - tsae2)
  let sae_to_dout_ns = 1e9 * max(tdout1 - tsae1, tdout2 - tsae2)
  print resolve_ns sae_to_dout_ns
end
.endc
.end
