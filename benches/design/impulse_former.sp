lorimp impulse former testbench
.include spice/delay_cell.spice
.include spice/impulse_former.spice

* supplies
VDDV vddv 0 {vdd}
VREC vrec 0 {vdd}
VLOAD vload 0 {vdd}

* clock and stand-in receiver
* The stand-in receiver does not invert, so the clock starts high and the
* pulse fires on its falling edge at 2 ns. The rising edge at 52 ns fires none.
VCLK clock_source 0 PULSE({vdd} 0 2n 200p 200p 49.8n 100n)
RCLK clock_source clk 50
XMPA clk_b clk vrec vrec sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB in clk_b vrec vrec sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB in clk_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tuning voltage
VCTRL ctrl_source 0 dc 0
RCTRL ctrl_source vctrl 10k

* delay cells and impulse former
XTUNE in at vctrl vddv 0 delay_cell
XREF in ar 0 vddv 0 delay_cell
XFORM at ar p vddv 0 impulse_former

* modulator input
XMPL1 l1 p vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL1 l1 p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG p vload t 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG p 0 t vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL2 l2 t vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 l2 t 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1p 102n 0 5p

.control
set num_threads=1
save p vddv i(VDDV)
set k = 0
set named = 0
set glitch = 0
set peak_low = 100
set step_high = -1000
set step_low = 1000
set width_1 = -1
set width_2 = -1

* VCTRL runs from 0 to 1.8 V in 50 mV steps. Every setting restarts from its
* operating point, so VCTRL has settled through 10 kohm and the decoupling.
* Measures write to /dev/null to keep the log down to the figures.
while $k < 37
  let setting = $k*0.05
  echo running VCTRL = $&setting V
  alter VCTRL dc = $&setting
  run

  * measure the pulse width at half supply
  meas tran supply find v(vddv) at=1n > /dev/null
  let half = supply/2
  let start = -1
  let stop = -1
  meas tran start when v(p)=$&half rise=1 > /dev/null
  meas tran stop when v(p)=$&half fall=1 > /dev/null
  let width = 0
  if start > 0 & stop > start
    let width = (stop - start)*1e12
  end

  * report the named settings 0, 0.45, 0.9, 1.35 and 1.8 V
  if $k = 9*$named
    if width > 0
      echo w{$named}_ps = $&width
    else
      echo w{$named}_ps not measured, P stayed below half supply
    end
    let next = $named + 1
    set named = "$&next"
  end

  * track the change against the setting 100 mV lower, counting no pulse as 0 ps
  if $width_2 >= 0
    let step = width - $width_2
    if step > $step_high
      set step_high = "$&step"
    end
    if step < $step_low
      set step_low = "$&step"
    end
  end
  set width_2 = $width_1
  set width_1 = "$&width"

  * check the P peak over the useful band and above
  meas tran peak max v(p) from=2n to=10n > /dev/null
  let peak_pct = 100*peak/supply
  if width >= 80 & peak_pct < $peak_low
    set peak_low = "$&peak_pct"
  end

  * measure the glitch on the edge that fires no pulse
  meas tran bump max v(p) from=52n to=70n > /dev/null
  let bump_mv = 1000*bump
  if bump_mv > $glitch
    set glitch = "$&bump_mv"
  end

  let next = $k + 1
  set k = "$&next"
end

echo w_step_max_ps = $step_high
echo w_step_min_ps = $step_low
echo p_peak_min_pct = $peak_low
echo glitch_mv = $glitch

* measure the widest pulse and the P edges at VCTRL = VDD
echo running VCTRL = VDD
alter VCTRL dc = $&supply
run
meas tran supply find v(vddv) at=1n > /dev/null
let half = supply/2
let low = supply/10
let high = 0.9*supply
let start = -1
let stop = -1
let rise_low = -1
let rise_high = -1
let fall_high = -1
let fall_low = -1
meas tran start when v(p)=$&half rise=1 > /dev/null
meas tran stop when v(p)=$&half fall=1 > /dev/null
meas tran rise_low when v(p)=$&low rise=1 > /dev/null
meas tran rise_high when v(p)=$&high rise=1 > /dev/null
meas tran fall_high when v(p)=$&high fall=1 > /dev/null
meas tran fall_low when v(p)=$&low fall=1 > /dev/null
if start > 0 & stop > start
  let w_vdd_ps = (stop - start)*1e12
  print w_vdd_ps
end
if rise_low > 0 & rise_high > rise_low
  let p_rise_ps = (rise_high - rise_low)*1e12
  print p_rise_ps
end
if fall_high > 0 & fall_low > fall_high
  let p_fall_ps = (fall_low - fall_high)*1e12
  print p_fall_ps
end

* integrate the energy of both delay cells and the former over one period
meas tran charge integ i(VDDV) from=1n to=101n > /dev/null
let energy_pj = -charge*supply*1e12
print energy_pj
.endc

.end
