output driver bench
.include spice/bpsk_modulator.spice
.include spice/output_driver.spice
.include spice/pulse_shaper.spice

* Pulse schedule, as widths of the source pulse that becomes P
.param wp140=140p wn140=140p wp180=180p wn180=180p edge=20p
.param tp140=2n tn140=6n tp180=10n tn180=14n tlong=18n wlong=3n

* supplies
VDDV vddv 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}

* P from a source through two kit inverters, as the former's NOR would drive it
VSP srcp 0 PWL(0 0 {tp140} 0 {tp140+edge} {vdd} {tp140+wp140} {vdd} {tp140+wp140+edge} 0
+ {tn140} 0 {tn140+edge} {vdd} {tn140+wn140} {vdd} {tn140+wn140+edge} 0
+ {tp180} 0 {tp180+edge} {vdd} {tp180+wp180} {vdd} {tp180+wp180+edge} 0
+ {tn180} 0 {tn180+edge} {vdd} {tn180+wn180} {vdd} {tn180+wn180+edge} 0
+ {tlong} 0 {tlong+edge} {vdd} {tlong+wlong} {vdd} {tlong+wlong+edge} 0)
RSP srcp ap 50
XPN1 bp ap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 bp ap vddv vddv sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPN2 p bp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP2 p bp vddv vddv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* data: 1 for the P pulses and the long one, 0 for the N pulses
VDATA data 0 PWL(0 {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd})
XMOD p data vddv inp inn vddv 0 bpsk_modulator

* drivers, shaper and antenna load
XDP inp drvp vddp 0 output_driver
XDN inn drvn vddn 0 output_driver
XS drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.save v(inp) v(inn) v(drvp) v(drvn) v(out) i(VDDP) i(VDDN) v(vddp)
.tran 1p 22n 0 2p

.control
set num_threads=1
run

* thresholds from the supply
let vsup = v(vddp)[10]
let v02 = 0.02*vsup
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup

* input widths at the drivers
meas tran w_p140 trig v(inp) val=$&v50 rise=1 td=1.9n targ v(inp) val=$&v50 fall=1 td=1.9n
meas tran w_n140 trig v(inn) val=$&v50 fall=1 td=5.9n targ v(inn) val=$&v50 rise=1 td=5.9n
meas tran w_p180 trig v(inp) val=$&v50 rise=1 td=9.9n targ v(inp) val=$&v50 fall=1 td=9.9n
meas tran w_n180 trig v(inn) val=$&v50 fall=1 td=13.9n targ v(inn) val=$&v50 rise=1 td=13.9n
let win_p140_ps = w_p140*1e12
let win_n140_ps = w_n140*1e12
let win_p180_ps = w_p180*1e12
let win_n180_ps = w_n180*1e12
print win_p140_ps win_n140_ps win_p180_ps win_n180_ps

* driver edges on the long pulse
meas tran t_rise trig v(drvp) val=$&v10 rise=1 td=17.9n targ v(drvp) val=$&v90 rise=1 td=17.9n
meas tran t_fall trig v(drvp) val=$&v90 fall=1 td=20.9n targ v(drvp) val=$&v10 fall=1 td=20.9n
meas tran t_full trig v(drvp) val=$&v02 rise=1 td=17.9n targ v(drvp) val=$&v90 rise=1 td=17.9n
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let full_swing_ps = t_full*1e12
let slope_mismatch_pct = 100*abs(t_rise - t_fall)/t_rise
print rise_ps fall_ps full_swing_ps slope_mismatch_pct

* duration and peak-to-peak at OUT, one window a pulse
* The duration runs between the outer crossings of 10% of the peak magnitude, to the 2 ps step.
let starts = vector(4)
let starts[0] = 1.9e-9
let starts[1] = 5.9e-9
let starts[2] = 9.9e-9
let starts[3] = 13.9e-9
let mag = abs(v(out))
let k = 0
foreach tag p140 n140 p180 n180
  let t0 = starts[k]
  let t1 = t0 + 1.8e-9
  meas tran hi_{$tag} max v(out) from=$&t0 to=$&t1
  meas tran lo_{$tag} min v(out) from=$&t0 to=$&t1
  let pk = (hi_{$tag} - lo_{$tag} + abs(hi_{$tag} + lo_{$tag}))/2
  let thr = 0.1*pk
  let inside = (mag gt thr)*(time gt t0)*(time lt t1)
  let t_first = vecmin(time + (1 - inside))
  let t_last = vecmax(time*inside)
  let dur_{$tag}_ps = (t_last - t_first)*1e12
  let pp_{$tag}_mv = (hi_{$tag} - lo_{$tag})*1e3
  print pp_{$tag}_mv
  let pp_now = pp_{$tag}_mv
  if pp_now > 10
    print dur_{$tag}_ps
  else
    echo pulse {$tag} did not reach OUT, no duration
  end
  let k = k + 1
end
let pp_mismatch_140_pct = 200*abs(pp_p140_mv - pp_n140_mv)/(pp_p140_mv + pp_n140_mv)
let pp_mismatch_180_pct = 200*abs(pp_p180_mv - pp_n180_mv)/(pp_p180_mv + pp_n180_mv)
print pp_mismatch_140_pct pp_mismatch_180_pct

* supply energy of both driver branches for the 180 ps P pulse
meas tran q_p integ i(VDDP) from=9.9n to=13.5n
meas tran q_n integ i(VDDN) from=9.9n to=13.5n
let energy_pj = -(q_p + q_n)*vsup*1e12
print energy_pj
.endc
.end
