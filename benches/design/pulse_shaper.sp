lorimp pulse shaper testbench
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

* clock through 50 ohm, one rising edge at 2 ns
VCLK clock_source 0 PULSE(0 {vdd} 2n 200p 200p 49.8n 100n)
RCLK clock_source clk 50

* DATA is altered between runs to pick the branch
VDATA data_source 0 dc {vdd}
RDATA data_source data 1k
VEN en_source 0 {vdd}
REN en_source en 1k

* VCTRL through 10 kohm onto the header's 5.4 pF of decoupling
VCTRL ctrl_source 0 dc 0
RCTRL ctrl_source vctrl 10k
XCV1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* real drivers into the shaper and antenna load
Xcore clk data en vctrl drvp drvn vddv vddp vddn 0 tx_core
Xshaper drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 7n 0 5p

.control
set num_threads=1
save out

let vdd = const.supply
let failures = 0
let third_max = 0
let steps = 10

foreach data 1 0
  if $data eq 1
    set branch = p
    alter VDATA dc = $&vdd
  else
    set branch = n
    alter VDATA dc = 0
  end
  foreach target 210 260

    * bisect VCTRL for the target duration, then measure at the last point
    let lower = 0
    let upper = vdd
    let step = 0
    while step le steps
      if step lt steps
        let setting = (lower + upper)/2
      end
      alter VCTRL dc = $&setting
      run
      let hi = 0
      let lo = 0
      meas tran hi max v(out) from=2n to=7n > /dev/null
      meas tran lo min v(out) from=2n to=7n > /dev/null
      let peak = max(hi, -lo)
      let level = 0.1*peak
      let edge = -level
      let first_high = -1
      let first_low = -1
      let last_high = -1
      let last_low = -1
      if hi gt level
        meas tran first_high when v(out)=$&level cross=1 from=2n to=7n > /dev/null
      end
      if lo lt edge
        meas tran first_low when v(out)=$&edge cross=1 from=2n to=7n > /dev/null
      end
      if hi gt level
        meas tran last_high when v(out)=$&level cross=last from=2n to=7n > /dev/null
      end
      if lo lt edge
        meas tran last_low when v(out)=$&edge cross=last from=2n to=7n > /dev/null
      end
      let first = min(first_high, first_low)
      let last = max(last_high, last_low)
      let duration = 0
      if peak gt 0.005 and first gt 0 and last gt first
        let duration = 1e12*(last - first)
      end
      if step lt steps
        if duration lt $target
          let lower = setting
        else
          let upper = setting
        end
      end
      let step = step + 1
    end

    * third lobe, everything past the zero crossing after the second lobe peak
    let second_time = -1
    let crossing = -1
    let tail = 0
    let after = 0
    if $data eq 1
      meas tran second_time min_at v(out) from=2n to=7n > /dev/null
      meas tran after max v(out) from=$&second_time to=7n > /dev/null
      if after gt 0
        meas tran crossing when v(out)=0 rise=1 from=$&second_time to=7n > /dev/null
        meas tran tail max v(out) from=$&crossing to=7n > /dev/null
      end
    else
      meas tran second_time max_at v(out) from=2n to=7n > /dev/null
      meas tran after min v(out) from=$&second_time to=7n > /dev/null
      if after lt 0
        meas tran crossing when v(out)=0 fall=1 from=$&second_time to=7n > /dev/null
        meas tran tail min v(out) from=$&crossing to=7n > /dev/null
      end
    end

    * a tail that never crosses zero leaves no third lobe
    if second_time gt 0 and crossing lt 0
      let crossing = 7e-9
      let tail = 0
    end
    let vctrl_mv = 1000*setting
    echo vctrl_{$branch}{$target}_mv = $&vctrl_mv
    if abs(duration - $target) lt 3 and second_time gt 0 and crossing gt second_time
      let third = 100*abs(tail)/peak
      echo duration_{$branch}{$target}_ps = $&duration
      echo third_lobe_{$branch}{$target}_pct = $&third
      let third_max = max(third_max, third)
    else
      echo {$branch}{$target}: duration of $target ps not reached, nearest $&duration ps, or no third lobe measured
      let failures = failures + 1
    end
    destroy all
  end
end

echo measure_failures = $&failures
if failures eq 0
  echo third_lobe_max_pct = $&third_max
else
  echo no worst figure, because $&failures measures failed
end
.endc

.end
