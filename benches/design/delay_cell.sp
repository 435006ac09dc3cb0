lorimp delay cell testbench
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

* delay cells and their load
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
save at ar vctrl vddv
set k = 0
set kick = 0

* Every setting restarts from its operating point, so VCTRL has settled
* through 10 kohm and the decoupling before the first edge. Measures write
* to /dev/null to keep the log down to the figures.
foreach setting 0 0.45 0.9 1.35 1.8
  echo running VCTRL = $setting V
  alter VCTRL dc = $setting
  run

  * measure the edge times at half supply
  meas tran supply find v(vddv) at=1n > /dev/null
  let half = supply/2
  let tune = -1
  let ref = -1
  meas tran tune when v(at)=$&half rise=1 > /dev/null
  meas tran ref when v(ar)=$&half rise=1 > /dev/null
  if tune > 0 & ref > 0
    let delta = (tune - ref)*1e12
    echo delta{$k}_ps = $&delta
  else
    echo delta{$k}_ps not measured, an output did not cross half supply
  end

  * measure the kickback against the settled value over one period
  meas tran settled find v(vctrl) at=1.5n > /dev/null
  meas tran highest max v(vctrl) from=1.5n to=101n > /dev/null
  meas tran lowest min v(vctrl) from=1.5n to=101n > /dev/null
  let swing = 1000*(highest - settled)
  if 1000*(settled - lowest) > swing
    let swing = 1000*(settled - lowest)
  end
  if swing > $kick
    set kick = "$&swing"
  end

  let next = $k + 1
  set k = "$&next"
end

echo kickback_mv = $kick
.endc

.end
