lorimp impulse former testbench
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

* clock through 50 ohm, rising at 5 ns and falling at 55 ns
VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RCLK clock_source clk 50

* P branch steered, so the modulator loads X and Y as in a pulse
VDATA data_source 0 {vdd}
RDATA data_source data 1k
VEN en_source 0 {vdd}
REN en_source en 1k

* VCTRL through 10 kohm onto the header's 5.4 pF of decoupling
VCTRL ctrl_source 0 dc 0
RCTRL ctrl_source vctrl 10k
XCV1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* the former sits inside the core, between the real delay cells and modulator
Xcore clk data en vctrl drvp drvn vddv vddp vddn 0 tx_core
Xshaper drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 62n 0 20p

.control
set num_threads=1
save clk xcore.x xcore.y

let vdd = const.supply
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
let settings = 9
let failures = 0
let edge_max = 0
let w_min = 1e6
let w_max = 0
let w_step_min = 1e6
let order_min = 1e6
let w_last = -1

let k = 0
while k < settings
  let setting = vdd*k/(settings - 1)
  echo running VCTRL = $&setting V
  alter VCTRL dc = $&setting
  run
  let vctrl_mv = 1000*setting
  echo vctrl_s{$&k}_mv = $&vctrl_mv

  * edge pair on the rising clock edge
  let x_fall = -1
  let y_rise = -1
  let x_fall90 = -1
  let x_fall10 = -1
  let y_rise10 = -1
  let y_rise90 = -1
  meas tran x_fall when v(xcore.x)=$&half fall=1 from=5n to=15n > /dev/null
  meas tran y_rise when v(xcore.y)=$&half rise=1 from=5n to=15n > /dev/null
  meas tran x_fall90 when v(xcore.x)=$&high fall=1 from=5n to=15n > /dev/null
  meas tran x_fall10 when v(xcore.x)=$&low fall=1 from=5n to=15n > /dev/null
  meas tran y_rise10 when v(xcore.y)=$&low rise=1 from=5n to=15n > /dev/null
  meas tran y_rise90 when v(xcore.y)=$&high rise=1 from=5n to=15n > /dev/null

  * edge pair on the falling clock edge
  let x_rise = -1
  let y_fall = -1
  let x_rise10 = -1
  let x_rise90 = -1
  let y_fall90 = -1
  let y_fall10 = -1
  meas tran x_rise when v(xcore.x)=$&half rise=1 from=55n to=62n > /dev/null
  meas tran y_fall when v(xcore.y)=$&half fall=1 from=55n to=62n > /dev/null
  meas tran x_rise10 when v(xcore.x)=$&low rise=1 from=55n to=62n > /dev/null
  meas tran x_rise90 when v(xcore.x)=$&high rise=1 from=55n to=62n > /dev/null
  meas tran y_fall90 when v(xcore.y)=$&high fall=1 from=55n to=62n > /dev/null
  meas tran y_fall10 when v(xcore.y)=$&low fall=1 from=55n to=62n > /dev/null

  let rising_ok = x_fall gt 0 and y_rise gt 0 and x_fall90 gt 0 and x_fall10 gt x_fall90 and y_rise10 gt 0 and y_rise90 gt y_rise10
  if rising_ok
    let w = 1e12*(y_rise - x_fall)
    let x_fall_time = 1e12*(x_fall10 - x_fall90)
    let y_rise_time = 1e12*(y_rise90 - y_rise10)
    echo w_s{$&k}_ps = $&w
    echo x_fall_s{$&k}_ps = $&x_fall_time
    echo y_rise_s{$&k}_ps = $&y_rise_time
    let edge_max = max(edge_max, max(x_fall_time, y_rise_time))
    let w_min = min(w_min, w)
    let w_max = max(w_max, w)
    if w_last gt -1
      let w_step_min = min(w_step_min, w - w_last)
    end
    let w_last = w
  else
    echo setting {$&k}: edge pair on the rising clock edge not measured
    let failures = failures + 1
  end

  let falling_ok = x_rise gt 0 and y_fall gt 0 and x_rise10 gt 0 and x_rise90 gt x_rise10 and y_fall90 gt 0 and y_fall10 gt y_fall90
  if falling_ok
    let order = 1e12*(y_fall - x_rise)
    let x_rise_time = 1e12*(x_rise90 - x_rise10)
    let y_fall_time = 1e12*(y_fall10 - y_fall90)
    echo falling_order_s{$&k}_ps = $&order
    echo x_rise_s{$&k}_ps = $&x_rise_time
    echo y_fall_s{$&k}_ps = $&y_fall_time
    let order_min = min(order_min, order)
  else
    echo setting {$&k}: edge pair on the falling clock edge not measured
    let failures = failures + 1
  end

  let k = k + 1
end

* worst over the sweep, given only when every setting measured
echo measure_failures = $&failures
if failures eq 0
  echo edge_max_ps = $&edge_max
  echo w_min_ps = $&w_min
  echo w_max_ps = $&w_max
  echo w_step_min_ps = $&w_step_min
  echo falling_order_min_ps = $&order_min
else
  echo no worst figures, because $&failures measures failed
end
.endc

.end
