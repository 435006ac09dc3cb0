lorimp output driver testbench
.include spice/clock_receiver.spice
.include spice/delay_cell.spice
.include spice/impulse_former.spice
.include spice/bpsk_modulator.spice
.include spice/output_driver_p.spice
.include spice/output_driver_n.spice
.include spice/pulse_shaper.spice
.include spice/tx_core.spice
.csparam supply = {vdd}

* supplies, one source for each driver rail
VDDV vddv 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}

* clock through 50 ohm, rising at 5 ns and 105 ns
VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RCLK clock_source clk 50

* DATA selects P for the first pulse and N for the second, changed mid-low
VDATA data_source 0 PWL(0 {vdd} 80n {vdd} 80.1n 0)
RDATA data_source data 1k
VEN en_source 0 {vdd}
REN en_source en 1k

* VCTRL through 10 kohm onto the header's 5.4 pF of decoupling
VCTRL ctrl_source 0 dc 0
RCTRL ctrl_source vctrl 10k
XCV1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* core, shaper and antenna load
Xcore clk data en vctrl drvp drvn vddv vddp vddn 0 tx_core
Xshaper drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 160n 0 20p

.control
set num_threads=1
save clk drvp drvn out xcore.xdriverp.xg xcore.xdriverp.yg xcore.xdrivern.xg xcore.xdrivern.yg i(vddp) i(vddn)

let vdd = const.supply
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
let settings = 9
let window_failures = 0
let order_failures = 0
let out_failures = 0

* worst figures over the sweep
let width_difference_max = 0
let skew_max = 0
let ratio_min = 100
let ratio_max = 0
let rise_match_max = 0
let fall_match_max = 0
let order_min = 1e6
let duration_min = 1e6
let duration_max = 0
let pp_min = 1e6
let energy_max = 0

let k = 0
while k < settings
  let setting = vdd*k/(settings - 1)
  echo running VCTRL = $&setting V
  alter VCTRL dc = $&setting
  run
  let vctrl_mv = 1000*setting
  echo vctrl_s{$&k}_mv = $&vctrl_mv

  * clock edges
  let t_clk1 = -1
  let t_clk2 = -1
  let t_clkf1 = -1
  let t_clkf2 = -1
  meas tran t_clk1 when v(clk)=$&half rise=1 from=1n to=20n > /dev/null
  meas tran t_clk2 when v(clk)=$&half rise=1 from=100n to=120n > /dev/null
  meas tran t_clkf1 when v(clk)=$&half fall=1 from=50n to=70n > /dev/null
  meas tran t_clkf2 when v(clk)=$&half fall=1 from=150n to=160n > /dev/null

  * DRV swing in percent of the supply
  let p_top = 0
  let n_bottom = 0
  meas tran p_top max v(drvp) from=5n to=15n > /dev/null
  meas tran n_bottom min v(drvn) from=105n to=115n > /dev/null
  let p_swing = 100*p_top/vdd
  let n_swing = 100*(vdd - n_bottom)/vdd
  echo drvp_swing_s{$&k}_pct = $&p_swing
  echo drvn_swing_s{$&k}_pct = $&n_swing

  * P window on the first rising edge, N window on the second
  let p_open = -1
  let p_close = -1
  let p_rise10 = -1
  let p_rise90 = -1
  let p_fall90 = -1
  let p_fall10 = -1
  if p_top gt half
    meas tran p_open when v(drvp)=$&half rise=1 from=5n to=15n > /dev/null
  end
  if p_top gt half
    meas tran p_close when v(drvp)=$&half fall=1 from=5n to=15n > /dev/null
  end
  if p_top gt low
    meas tran p_rise10 when v(drvp)=$&low rise=1 from=5n to=15n > /dev/null
  end
  if p_top gt high
    meas tran p_rise90 when v(drvp)=$&high rise=1 from=5n to=15n > /dev/null
  end
  if p_top gt high
    meas tran p_fall90 when v(drvp)=$&high fall=1 from=5n to=15n > /dev/null
  end
  if p_top gt low
    meas tran p_fall10 when v(drvp)=$&low fall=1 from=5n to=15n > /dev/null
  end
  let n_open = -1
  let n_close = -1
  let n_fall90 = -1
  let n_fall10 = -1
  let n_rise10 = -1
  let n_rise90 = -1
  if n_bottom lt half
    meas tran n_open when v(drvn)=$&half fall=1 from=105n to=115n > /dev/null
  end
  if n_bottom lt half
    meas tran n_close when v(drvn)=$&half rise=1 from=105n to=115n > /dev/null
  end
  if n_bottom lt high
    meas tran n_fall90 when v(drvn)=$&high fall=1 from=105n to=115n > /dev/null
  end
  if n_bottom lt low
    meas tran n_fall10 when v(drvn)=$&low fall=1 from=105n to=115n > /dev/null
  end
  if n_bottom lt low
    meas tran n_rise10 when v(drvn)=$&low rise=1 from=105n to=115n > /dev/null
  end
  if n_bottom lt high
    meas tran n_rise90 when v(drvn)=$&high rise=1 from=105n to=115n > /dev/null
  end

  * gate inputs on the falling clock edges, X must turn before Y
  let p_xg_rise = -1
  let p_yg_fall = -1
  let n_xg_fall = -1
  let n_yg_rise = -1
  meas tran p_xg_rise when v(xcore.xdriverp.xg)=$&half rise=1 from=55n to=65n > /dev/null
  meas tran p_yg_fall when v(xcore.xdriverp.yg)=$&half fall=1 from=55n to=65n > /dev/null
  meas tran n_xg_fall when v(xcore.xdrivern.xg)=$&half fall=1 from=155n to=160n > /dev/null
  meas tran n_yg_rise when v(xcore.xdrivern.yg)=$&half rise=1 from=155n to=160n > /dev/null

  * OUT peaks and outer 10% crossings of each pulse
  let p_hi = 0
  let p_lo = 0
  let n_hi = 0
  let n_lo = 0
  meas tran p_hi max v(out) from=5n to=15n > /dev/null
  meas tran p_lo min v(out) from=5n to=15n > /dev/null
  meas tran n_hi max v(out) from=105n to=115n > /dev/null
  meas tran n_lo min v(out) from=105n to=115n > /dev/null
  let p_peak = max(p_hi, -p_lo)
  let n_peak = max(n_hi, -n_lo)
  let p_level = 0.1*p_peak
  let p_edge = -p_level
  let n_level = 0.1*n_peak
  let n_edge = -n_level
  let p_first_high = -1
  let p_first_low = -1
  let p_last_high = -1
  let p_last_low = -1
  let n_first_high = -1
  let n_first_low = -1
  let n_last_high = -1
  let n_last_low = -1
  if p_hi gt p_level
    meas tran p_first_high when v(out)=$&p_level cross=1 from=5n to=15n > /dev/null
  end
  if p_lo lt p_edge
    meas tran p_first_low when v(out)=$&p_edge cross=1 from=5n to=15n > /dev/null
  end
  if p_hi gt p_level
    meas tran p_last_high when v(out)=$&p_level cross=last from=5n to=15n > /dev/null
  end
  if p_lo lt p_edge
    meas tran p_last_low when v(out)=$&p_edge cross=last from=5n to=15n > /dev/null
  end
  if n_hi gt n_level
    meas tran n_first_high when v(out)=$&n_level cross=1 from=105n to=115n > /dev/null
  end
  if n_lo lt n_edge
    meas tran n_first_low when v(out)=$&n_edge cross=1 from=105n to=115n > /dev/null
  end
  if n_hi gt n_level
    meas tran n_last_high when v(out)=$&n_level cross=last from=105n to=115n > /dev/null
  end
  if n_lo lt n_edge
    meas tran n_last_low when v(out)=$&n_edge cross=last from=105n to=115n > /dev/null
  end
  let p_first = min(p_first_high, p_first_low)
  let p_last = max(p_last_high, p_last_low)
  let n_first = min(n_first_high, n_first_low)
  let n_last = max(n_last_high, n_last_low)

  * driver rail energy from each rising edge to 5 ns past the next falling edge
  let p_charge = 0
  let n_charge = 0
  let p_idle = 0
  let n_idle = 0
  meas tran p_charge integ i(vddp) from=4n to=60n > /dev/null
  meas tran p_idle integ i(vddn) from=4n to=60n > /dev/null
  meas tran n_charge integ i(vddn) from=104n to=160n > /dev/null
  meas tran n_idle integ i(vddp) from=104n to=160n > /dev/null

  * P window and edges
  let p_ok = t_clk1 gt 0 and p_open gt 0 and p_close gt p_open and p_rise10 gt 0 and p_rise90 gt p_rise10 and p_fall90 gt 0 and p_fall10 gt p_fall90
  if p_ok
    let w_p = 1e12*(p_close - p_open)
    let p_rise = 1e12*(p_rise90 - p_rise10)
    let p_fall = 1e12*(p_fall10 - p_fall90)
    let p_ratio_rise = 100*p_rise/w_p
    let p_ratio_fall = 100*p_fall/w_p
    echo w_p_s{$&k}_ps = $&w_p
    echo drvp_rise_s{$&k}_ps = $&p_rise
    echo drvp_fall_s{$&k}_ps = $&p_fall
    echo drvp_rise_to_w_s{$&k}_pct = $&p_ratio_rise
    echo drvp_fall_to_w_s{$&k}_pct = $&p_ratio_fall
    let ratio_min = min(ratio_min, min(p_ratio_rise, p_ratio_fall))
    let ratio_max = max(ratio_max, max(p_ratio_rise, p_ratio_fall))
  else
    echo setting {$&k}: DRVP window or edges not measured
    let window_failures = window_failures + 1
  end

  * N window and edges
  let n_ok = t_clk2 gt 0 and n_open gt 0 and n_close gt n_open and n_fall90 gt 0 and n_fall10 gt n_fall90 and n_rise10 gt 0 and n_rise90 gt n_rise10
  if n_ok
    let w_n = 1e12*(n_close - n_open)
    let n_fall = 1e12*(n_fall10 - n_fall90)
    let n_rise = 1e12*(n_rise90 - n_rise10)
    let n_ratio_fall = 100*n_fall/w_n
    let n_ratio_rise = 100*n_rise/w_n
    echo w_n_s{$&k}_ps = $&w_n
    echo drvn_fall_s{$&k}_ps = $&n_fall
    echo drvn_rise_s{$&k}_ps = $&n_rise
    echo drvn_fall_to_w_s{$&k}_pct = $&n_ratio_fall
    echo drvn_rise_to_w_s{$&k}_pct = $&n_ratio_rise
    let ratio_min = min(ratio_min, min(n_ratio_rise, n_ratio_fall))
    let ratio_max = max(ratio_max, max(n_ratio_rise, n_ratio_fall))
  else
    echo setting {$&k}: DRVN window or edges not measured
    let window_failures = window_failures + 1
  end

  * polarities against each other
  if p_ok and n_ok
    let width_difference = w_p - w_n
    let skew = 1e12*((p_open - t_clk1) - (n_open - t_clk2))
    let rise_match = 200*abs(p_rise - n_fall)/(p_rise + n_fall)
    let fall_match = 200*abs(p_fall - n_rise)/(p_fall + n_rise)
    echo width_difference_s{$&k}_ps = $&width_difference
    echo skew_s{$&k}_ps = $&skew
    echo rise_match_s{$&k}_pct = $&rise_match
    echo fall_match_s{$&k}_pct = $&fall_match
    let width_difference_max = max(width_difference_max, abs(width_difference))
    let skew_max = max(skew_max, abs(skew))
    let rise_match_max = max(rise_match_max, rise_match)
    let fall_match_max = max(fall_match_max, fall_match)
  end

  * order at the gate inputs on the falling clock edges
  let order_ok = t_clkf1 gt 0 and t_clkf2 gt 0 and p_xg_rise gt 0 and p_yg_fall gt 0 and n_xg_fall gt 0 and n_yg_rise gt 0
  if order_ok
    let order_p = 1e12*(p_yg_fall - p_xg_rise)
    let order_n = 1e12*(n_yg_rise - n_xg_fall)
    echo order_p_s{$&k}_ps = $&order_p
    echo order_n_s{$&k}_ps = $&order_n
    let order_min = min(order_min, min(order_p, order_n))
  else
    echo setting {$&k}: gate input order not measured
    let order_failures = order_failures + 1
  end

  * OUT duration and peak-to-peak
  let out_ok = p_peak gt 0.005 and n_peak gt 0.005 and p_first gt 0 and p_last gt p_first and n_first gt 0 and n_last gt n_first
  if out_ok
    let duration_p = 1e12*(p_last - p_first)
    let duration_n = 1e12*(n_last - n_first)
    let pp_p = 1000*(p_hi - p_lo)
    let pp_n = 1000*(n_hi - n_lo)
    echo duration_p_s{$&k}_ps = $&duration_p
    echo duration_n_s{$&k}_ps = $&duration_n
    echo pp_p_s{$&k}_mv = $&pp_p
    echo pp_n_s{$&k}_mv = $&pp_n
    let duration_min = min(duration_min, min(duration_p, duration_n))
    let duration_max = max(duration_max, max(duration_p, duration_n))
    let pp_min = min(pp_min, min(pp_p, pp_n))
  else
    echo setting {$&k}: OUT pulse not measured
    let out_failures = out_failures + 1
  end

  * driver rail energy
  let energy_p = -1e12*vdd*(p_charge + p_idle)
  let energy_n = -1e12*vdd*(n_charge + n_idle)
  echo energy_p_s{$&k}_pj = $&energy_p
  echo energy_n_s{$&k}_pj = $&energy_n
  let energy_max = max(energy_max, max(energy_p, energy_n))

  let k = k + 1
end

* worst over the sweep, each group given only when all its settings measured
let failures = window_failures + order_failures + out_failures
echo measure_failures = $&failures
if window_failures eq 0
  echo width_difference_max_ps = $&width_difference_max
  echo skew_max_ps = $&skew_max
  echo edge_to_w_min_pct = $&ratio_min
  echo edge_to_w_max_pct = $&ratio_max
  echo rise_match_max_pct = $&rise_match_max
  echo fall_match_max_pct = $&fall_match_max
else
  echo no window figures over the sweep, because $&window_failures DRV windows were not measured
end
if order_failures eq 0
  echo falling_order_min_ps = $&order_min
else
  echo no order figure over the sweep, because $&order_failures settings were not measured
end
if out_failures eq 0
  echo duration_min_ps = $&duration_min
  echo duration_max_ps = $&duration_max
  echo pp_min_mv = $&pp_min
else
  echo no OUT figures over the sweep, because $&out_failures settings were not measured
end
echo energy_max_pj = $&energy_max
.endc

.end
