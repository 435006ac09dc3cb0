lorimp BPSK modulator testbench
.include spice/clock_receiver.spice
.include spice/delay_cell.spice
.include spice/impulse_former.spice
.include spice/bpsk_modulator.spice
.include spice/output_driver_p.spice
.include spice/output_driver_n.spice
.include spice/pulse_shaper.spice
.include spice/tx_core.spice
.csparam supply = {vdd}

* supplies
VDDV vddv 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}

* clock through 50 ohm, rising at 5 ns and then every 100 ns
VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RCLK clock_source clk 50

* Change DATA and EN once each way in either clock half, always with the
* other input enabling, so the pulses are P, P, P, N and none.
VDATA data_source 0 PWL(0 {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd}
+ 280n {vdd} 280.1n 0 330n 0 330.1n {vdd})
RDATA data_source data 1k
VEN en_source 0 PWL(0 {vdd} 130n {vdd} 130.1n 0 180n 0 180.1n {vdd}
+ 380n {vdd} 380.1n 0 430n 0 430.1n {vdd})
REN en_source en 1k

* VCTRL at half supply through 10 kohm onto the header's 5.4 pF of decoupling
VCTRL ctrl_source 0 {vdd/2}
RCTRL ctrl_source vctrl 10k
XCV1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* modulator inside the core, with the real drivers, shaper and antenna load
Xcore clk data en vctrl drvp drvn vddv vddp vddn 0 tx_core
Xshaper drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 452n 0 20p

.control
set num_threads=1
save out xcore.x xcore.y xcore.xp xcore.yp xcore.xn xcore.yn
run

let vdd = const.supply
let half = vdd/2
let failures = 0

* branch edges against the modulator inputs, P at 5 ns and N at 305 ns
let x_p = -1
let y_p = -1
let xp_fall = -1
let yp_rise = -1
let x_n = -1
let y_n = -1
let xn_rise = -1
let yn_fall = -1
meas tran x_p when v(xcore.x)=$&half fall=1 from=5n to=15n > /dev/null
meas tran y_p when v(xcore.y)=$&half rise=1 from=5n to=15n > /dev/null
meas tran xp_fall when v(xcore.xp)=$&half fall=1 from=5n to=15n > /dev/null
meas tran yp_rise when v(xcore.yp)=$&half rise=1 from=5n to=15n > /dev/null
meas tran x_n when v(xcore.x)=$&half fall=1 from=305n to=315n > /dev/null
meas tran y_n when v(xcore.y)=$&half rise=1 from=305n to=315n > /dev/null
meas tran xn_rise when v(xcore.xn)=$&half rise=1 from=305n to=315n > /dev/null
meas tran yn_fall when v(xcore.yn)=$&half fall=1 from=305n to=315n > /dev/null
if x_p gt 0 and y_p gt 0 and xp_fall gt 0 and yp_rise gt 0 and x_n gt 0 and y_n gt 0 and xn_rise gt 0 and yn_fall gt 0
  let delay_xp = 1e12*(xp_fall - x_p)
  let delay_xn = 1e12*(xn_rise - x_n)
  let delay_yp = 1e12*(yp_rise - y_p)
  let delay_yn = 1e12*(yn_fall - y_n)
  let skew_x = delay_xp - delay_xn
  let skew_y = delay_yp - delay_yn
  let skew_max = max(abs(skew_x), abs(skew_y))
  echo delay_xp_ps = $&delay_xp
  echo delay_xn_ps = $&delay_xn
  echo delay_yp_ps = $&delay_yp
  echo delay_yn_ps = $&delay_yn
  echo skew_x_ps = $&skew_x
  echo skew_y_ps = $&skew_y
  echo skew_max_ps = $&skew_max
else
  echo branch edges not measured
  let failures = failures + 1
end

* OUT over the 20 ns after each change of DATA or EN
let movement_max = 0
let changes = vector(8)
let changes[0] = 30e-9
let changes[1] = 80e-9
let changes[2] = 130e-9
let changes[3] = 180e-9
let changes[4] = 280e-9
let changes[5] = 330e-9
let changes[6] = 380e-9
let changes[7] = 430e-9
let j = 0
foreach name data_fall_high data_rise_low en_fall_high en_rise_low data_fall_low data_rise_high en_fall_low en_rise_high
  let from = changes[j]
  let to = from + 20e-9
  let top = 1
  let bottom = -1
  meas tran top max v(out) from=$&from to=$&to > /dev/null
  meas tran bottom min v(out) from=$&from to=$&to > /dev/null
  let movement = 1000*max(top, -bottom)
  echo out_{$name}_mv = $&movement
  let movement_max = max(movement_max, movement)
  let j = j + 1
end
echo out_movement_max_mv = $&movement_max

* pulses that must and must not reach OUT
let pulse_pp = vector(5)
let j = 0
foreach start 5e-9 105e-9 205e-9 305e-9 405e-9
  let to = $start + 10e-9
  let top = 0
  let bottom = 0
  meas tran top max v(out) from=$start to=$&to > /dev/null
  meas tran bottom min v(out) from=$start to=$&to > /dev/null
  let pulse_pp[j] = 1000*(top - bottom)
  let j = j + 1
end
let pp_first = pulse_pp[0]
let pp_fifth = pulse_pp[4]
echo pp_first_p_mv = $&pp_first
echo pp_disabled_mv = $&pp_fifth
let positive = pulse_pp[0] gt 20 and pulse_pp[1] gt 20 and pulse_pp[2] gt 20 and pulse_pp[3] gt 20 and pulse_pp[4] lt 10
if positive eq 0
  echo pulse pattern wrong, expected four pulses and none with EN low
  let failures = failures + 1
end

echo measure_failures = $&failures
.endc

.end
