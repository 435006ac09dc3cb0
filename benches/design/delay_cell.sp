lorimp delay cell testbench
.include spice/clock_receiver.spice
.include spice/delay_cell.spice
.include spice/impulse_former.spice
.include spice/bpsk_modulator.spice
.include spice/output_driver_p.spice
.include spice/output_driver_n.spice
.include spice/pulse_shaper.spice
.include spice/power_header.spice
.include spice/tx_core.spice
.include spice/lorimp_tx.spice
.csparam supply = {vdd}

* supply
VDD vdd 0 {vdd}

* clock through 50 ohm, rising at 5 ns and 105 ns
VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 49.8n 100n)
RCLK clock_source clk 50

* P pulse first, N pulse second, so both drivers switch their tuned loads
VDATA data_source 0 PWL(0 {vdd} 80n {vdd} 80.1n 0)
RDATA data_source data 1k
VEN en_source 0 {vdd}
REN en_source en 1k

* VCTRL through 10 kohm, decoupled inside the header
VCTRL ctrl_source 0 dc 0
RCTRL ctrl_source vctrl 10k

* whole transmitter, so every switched capacitor hangs on VCTRL
Xtx vdd 0 clk en data vctrl out lorimp_tx
RL out 0 50
CL out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 160n 0 20p

.control
set num_threads=1
save vctrl xtx.xcore.at xtx.xcore.ar xtx.vddv

let vdd = const.supply
let settings = 13
let failures = 0
let kick_max = 0
let delta_step_min = 1e6
let delta_last = -1

let k = 0
while k < settings
  let setting = vdd*k/(settings - 1)
  echo running VCTRL = $&setting V
  alter VCTRL dc = $&setting
  run
  let vctrl_mv = 1000*setting
  echo vctrl_s{$&k}_mv = $&vctrl_mv

  * delay cell outputs at half the core rail
  let rail = 0
  meas tran rail find v(xtx.vddv) at=4n > /dev/null
  let half = rail/2
  let tune = -1
  let ref = -1
  meas tran tune when v(xtx.xcore.at)=$&half rise=1 from=5n to=15n > /dev/null
  meas tran ref when v(xtx.xcore.ar)=$&half rise=1 from=5n to=15n > /dev/null
  if rail gt 0.9*vdd and tune gt 0 and ref gt 0
    let delta = 1e12*(tune - ref)
    echo delta_s{$&k}_ps = $&delta
    if delta_last gt -1
      let delta_step_min = min(delta_step_min, delta - delta_last)
    end
    let delta_last = delta
  else
    echo setting {$&k}: delta not measured
    let failures = failures + 1
  end

  * VCTRL against its settled value over both pulses
  let settled = 0
  let highest = 0
  let lowest = 0
  meas tran settled find v(vctrl) at=4n > /dev/null
  meas tran highest max v(vctrl) from=4n to=160n > /dev/null
  meas tran lowest min v(vctrl) from=4n to=160n > /dev/null
  let kick = 1000*max(highest - settled, settled - lowest)
  echo kickback_s{$&k}_mv = $&kick
  let kick_max = max(kick_max, kick)

  let k = k + 1
end

* worst over the sweep, given only when every setting measured
echo measure_failures = $&failures
if failures eq 0
  echo delta_step_min_ps = $&delta_step_min
  echo delta_max_ps = $&delta_last
  echo kickback_mv = $&kick_max
else
  echo no worst figures, because $&failures measures failed
end
.endc

.end
