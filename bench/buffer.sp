buffer: test bus and unity-gain test buffer into the tester's load

.option reltol=1e-4
.csparam vddc={vdd}

* SUPPLIES
* DC values serve the operating point, DC sweep and AC; the PWL ramps
* every supply from zero for the start-up in the transient
vvdd vdd 0 dc {vdd} pwl(0 0 0.2u 0 0.7u {vdd})
vvdd5 vdd5 0 dc {vdd5} pwl(0 0 1u 0 2u {vdd5})

* TEST ENABLE
* raised at 3 us, dropped at 14 us for the off-state current
vten ten_in 0 dc {vdd} pwl(0 0 3u 0 3.0001u {vdd} 14u {vdd} 14.0001u 0)
xten ten_in 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2

* BIAS CURRENT
* tester's source with its own output resistance
iibias 0 ibias dc 10u
ribias ibias 0 100meg

* DRIVEN INPUT
* 10 kOhm stands for a follower's output; steps up at 6 us, down at 10 us
vsrc src 0 dc 0.3 pwl(0 0.3 6u 0.3 6.0001u {vdd} 10u {vdd} 10.0001u 0.3)
rsrc src gin 10k

* OBSERVATION GATES
* one on; fifteen off with their inputs at VDD, the worst leakage into the bus
xg0 gin bus vdd vdd 0 kr_obs_gate
xg1 vdd bus 0 vdd 0 kr_obs_gate
xg2 vdd bus 0 vdd 0 kr_obs_gate
xg3 vdd bus 0 vdd 0 kr_obs_gate
xg4 vdd bus 0 vdd 0 kr_obs_gate
xg5 vdd bus 0 vdd 0 kr_obs_gate
xg6 vdd bus 0 vdd 0 kr_obs_gate
xg7 vdd bus 0 vdd 0 kr_obs_gate
xg8 vdd bus 0 vdd 0 kr_obs_gate
xg9 vdd bus 0 vdd 0 kr_obs_gate
xg10 vdd bus 0 vdd 0 kr_obs_gate
xg11 vdd bus 0 vdd 0 kr_obs_gate
xg12 vdd bus 0 vdd 0 kr_obs_gate
xg13 vdd bus 0 vdd 0 kr_obs_gate
xg14 vdd bus 0 vdd 0 kr_obs_gate
xg15 vdd bus 0 vdd 0 kr_obs_gate

* BUS
* The AC current into BUS measures the bus capacitance and is zero
* otherwise, like the loop break below it is an instrument.
ibusac 0 bus dc 0 ac 0
xpark 0 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xbus bus park 0 kr_test_bus

* BUFFER
xbuf bus test_out ibias test_en vbn vdd5 vdd 0 kr_test_buffer

* TESTER LOAD
cload test_out 0 5p
rtester test_out 0 1meg

* FOLLOWER SINKS
* gates of the sixteen sink copies in the sense slices
xs0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs10 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs12 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs13 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs14 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs15 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP-GAIN COPY
* Same amplifier with the loop opened for AC by 1 MH and 1 F, which are
* part of the measurement only. Its own VDD5 is at zero in the transient,
* because the open loop there is stiff and the off-state current must come
* from the main copy alone.
vlvdd5 lvdd5 0 dc {vdd5} pwl(0 0 1 0)
ilbias 0 libias 10u
rlbias libias 0 100meg
vlin lin 0 dc 0.3
xloop lin linn lout libias test_en lvbn lvdd5 vdd 0 kr_test_buffer_amp
lbreak lout linn 1e6
cbreak linn lac 1
vlac lac 0 dc 0 ac 1
clload lout 0 5p
rltester lout 0 1meg

.control
set num_threads=1
set ok = 1

* OPERATING POINT
op
let vbn_mv = 1000*v(vbn)
let offset_mv = 1000*(v(test_out)-v(bus))
set vbn_mv = $&vbn_mv
set offset_mv = $&offset_mv

* TRACKING
* from the observation gate's input, so the drop of the off gates' leakage
* across the on gate is inside the figure
dc vsrc 0.3 $&vddc 0.01
let track = 1000*vecmax(abs(v(test_out)-v(gin)))
set track_err_mv = $&track

* current that the bus draws through the source resistor, input at VDD
let last = length(v(src)) - 1
let leak = 1e9*(v(src)[last]-v(gin)[last])/10e3
set bus_leak_na = $&leak

* BUS CAPACITANCE
* from the susceptance at 100 kHz, with the loop copy's source quiet
alter @vlac[acmag] = 0
alter @ibusac[acmag] = 1
ac lin 1 100k 100k
let bus_b = imag(1/v(bus))
let bus_ff = 1e15*bus_b/(2*pi*100e3)
if bus_ff <= 0
  set ok = 0
  echo buffer: bus capacitance not measured
end
set bus_cap_ff = $&bus_ff
alter @ibusac[acmag] = 0
alter @vlac[acmag] = 1

* LOOP GAIN
* at both ends of the output range; the worse of each figure is kept
set pm_deg = 1000
set a0_db = 1000
set gbw_mhz = 1000
foreach level 0.3 $&vddc
  alter vlin dc=$level
  ac dec 40 1 1g
  let loop = -v(lout)/v(linn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let fc = -1
  let phc = 1000
  meas ac fc when loop_db=0 fall=1
  meas ac phc find loop_deg when loop_db=0 fall=1
  if fc < 0
    set ok = 0
    echo buffer: no unity-gain crossing at $level V
  end
  if phc > 999
    set ok = 0
    echo buffer: no phase at the crossing at $level V
  end
  let pm = 180 + phc
  let a0 = loop_db[0]
  let gbw = fc/1e6
  echo at $level V: pm $&pm deg, a0 $&a0 dB, gbw $&gbw MHz
  if pm < $pm_deg
    set pm_deg = $&pm
  end
  if a0 < $a0_db
    set a0_db = $&a0
  end
  if gbw < $gbw_mhz
    set gbw_mhz = $&gbw
  end
end

* START-UP, SETTLING AND OFF STATE
tran 1n 17u 0 5n
let es = abs(v(test_out)-v(bus))
let t_on = -1
let es_on = 1
meas tran t_on when es=10m cross=last from=3u to=5.95u
meas tran es_on find es at=5.95u
if t_on < 3u
  set ok = 0
  echo buffer: start-up not measured
end
if es_on > 10m
  set ok = 0
  echo buffer: output not within 10 mV of the bus after start-up
end
let startup = (t_on-3u)*1e6
set startup_us = $&startup

* settling to 1 mV, after checking that each final value has stopped moving
let fin_up = -1
let pre_up = 1
let fin_dn = -1
let pre_dn = 1
meas tran fin_up find v(test_out) at=9.95u
meas tran pre_up find v(test_out) at=9.45u
meas tran fin_dn find v(test_out) at=13.95u
meas tran pre_dn find v(test_out) at=13.45u
if abs(fin_up-pre_up) > 0.5m
  set ok = 0
  echo buffer: output still moving before the down step
end
if abs(fin_dn-pre_dn) > 0.5m
  set ok = 0
  echo buffer: output still moving before the off step
end
let eu = abs(v(test_out)-fin_up)
let ed = abs(v(test_out)-fin_dn)
let t_up = -1
let t_dn = -1
meas tran t_up when eu=1m cross=last from=6u to=9.95u
meas tran t_dn when ed=1m cross=last from=10u to=13.95u
if t_up < 6u
  set ok = 0
  echo buffer: rising settling not measured
end
if t_dn < 10u
  set ok = 0
  echo buffer: falling settling not measured
end
let up = (t_up-6u)*1e6
let dn = (t_dn-10u)*1e6
set settle_up_us = $&up
set settle_dn_us = $&dn
set settle_us = $&up
if dn > up
  set settle_us = $&dn
end

* off state, 2 us after TEST_EN falls
let i_off = 1
let out_off = -1
let vbn_off = -1
meas tran i_off avg i(vvdd5) from=16u to=17u
meas tran out_off find v(test_out) at=17u
meas tran vbn_off find v(vbn) at=17u
if i_off > 0.5
  set ok = 0
  echo buffer: off-state current not measured
end
if out_off < -0.5
  set ok = 0
  echo buffer: off-state output not measured
end
if vbn_off < -0.5
  set ok = 0
  echo buffer: off-state VBN not measured
end
let i_na = -1e9*i_off
let out_mv = 1000*out_off
let vbn_mv = 1000*vbn_off
set i_off_na = $&i_na
set out_off_mv = $&out_mv
set vbn_off_mv = $&vbn_mv

* IBIAS OPEN
* The tester's first check observes a precharged data line, which the
* follower shifts to about VDD - 0.7 V; IBIAS is open in test mode.
alter iibias dc=0
alter ilbias dc=0
let vcheck = vddc - 0.7
alter vsrc dc=$&vcheck
op
let open_out = v(test_out)
let open_bus = v(bus)
set open_out_v = $&open_out
set open_bus_v = $&open_bus

* VDD5 BEFORE VDD
* Test supply up at 1 us with the core supply and TEST_EN still at zero and
* IBIAS held at VSS, core supply up at 3 us. The level shifter's inputs are
* undriven until VDD rises, so a crowbar or a live buffer would show here.
alter @vvdd[pwl] = [ 0 0 3u 0 4u $&vddc ]
alter @vten[pwl] = [ 0 0 1 0 ]
tran 1n 6u 0 5n
let i5_peak = -1
let i5_vdd_off = 1
let i5_end = 1
let out_peak = -1
meas tran i5_peak min i(vvdd5) from=1u to=6u
meas tran i5_vdd_off avg i(vvdd5) from=2.5u to=3u
meas tran i5_end avg i(vvdd5) from=5.5u to=6u
meas tran out_peak max v(test_out) from=0 to=6u
if i5_vdd_off > 0.5
  set ok = 0
  echo buffer: power-up current not measured
end
if out_peak < -0.5
  set ok = 0
  echo buffer: power-up output not measured
end
let peak_ua = -1e6*i5_peak
let vdd_off_na = -1e9*i5_vdd_off
let end_na = -1e9*i5_end
let out_peak_mv = 1000*out_peak
set powerup_i5_peak_ua = $&peak_ua
set powerup_i5_vdd_off_na = $&vdd_off_na
set powerup_i5_end_na = $&end_na
set powerup_out_peak_mv = $&out_peak_mv

* FIGURES
if $ok = 1
  echo track_err_mv = $track_err_mv
  echo settle_us = $settle_us
  echo pm_deg = $pm_deg
  echo a0_db = $a0_db
  echo gbw_mhz = $gbw_mhz
  echo offset_mv = $offset_mv
  echo settle_up_us = $settle_up_us
  echo settle_dn_us = $settle_dn_us
  echo startup_us = $startup_us
  echo vbn_mv = $vbn_mv
  echo i_off_na = $i_off_na
  echo out_off_mv = $out_off_mv
  echo vbn_off_mv = $vbn_off_mv
  echo bus_leak_na = $bus_leak_na
  echo bus_cap_ff = $bus_cap_ff
  echo open_bus_v = $open_bus_v
  echo open_out_v = $open_out_v
  echo powerup_i5_peak_ua = $powerup_i5_peak_ua
  echo powerup_i5_vdd_off_na = $powerup_i5_vdd_off_na
  echo powerup_i5_end_na = $powerup_i5_end_na
  echo powerup_out_peak_mv = $powerup_out_peak_mv
else
  echo buffer: a measure failed, no figures printed
end
.endc
.end
