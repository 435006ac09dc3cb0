power header wake, droop and enable cycle
.include spice/power_header.spice
.include spice/pulse_shaper.spice

* supply and enable, high from 2 ns to 60 ns
VSUP vdd 0 {vdd}
VEN en_source 0 pwl(0 0 2n 0 2.1n {vdd} 60n {vdd} 60.1n 0)
REN en_source en 1k

* VCTRL at half supply through 10 kohm, onto the header's decoupling
VCTRL ctrl_source 0 {vdd/2}
RCTRL ctrl_source vctrl 10k

XHEADER vdd en vctrl vddv vddp vddn 0 power_header

* rails start empty
.ic v(vddv)=0 v(vddp)=0 v(vddn)=0

* P driver, fired at 40 ns
* XC rises and YC falls 110 ps later, so the output NOR is high for the window
* between its two tuned stages and both stages switch with it.
VXC xc_source 0 pwl(0 0 40n 0 40.05n {vdd})
RXC xc_source xcp 50
VYC yc_source 0 pwl(0 {vdd} 40.11n {vdd} 40.16n 0)
RYC yc_source ycp 50
VPROBE vddp drvp_supply 0

* tuned stages
XMNXP xgp xcp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPXP xgp xcp drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSXP xgp vctrl sxp 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCXP sxp drvp_supply sxp 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNYP ygp ycp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPYP ygp ycp drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSYP ygp vctrl syp 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCYP syp drvp_supply syp 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NOR
XMPGYP mgp ygp drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPGXP drvp xgp mgp drvp_supply sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMNGXP drvp xgp 0 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMNGYP drvp ygp 0 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58

* idle N driver, inputs at rest
* XC high and YC low hold one NAND input low, so DRVN rests high on VDDN.
RXCN vdd xcn 50
RYCN ycn 0 50
XMNXN xgn xcn 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPXN xgn xcn vddn vddn sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSXN xgn vctrl sxn 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCXN sxn vddn sxn 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNYN ygn ycn 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPYN ygn ycn vddn vddn sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSYN ygn vctrl syn 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCYN syn vddn syn 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNGYN mgn ygn 0 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMNGXN drvn xgn mgn 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMPGXN drvn xgn vddn vddn sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPGYN drvn ygn vddn vddn sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58

* coupling caps, shunt inductor and antenna load
XSHAPER drvp drvn out 0 pulse_shaper
RLOAD out 0 50
CPAD out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 100n 0 2p

.control
set num_threads=1
save v(vdd) v(en) v(xheader.gate) v(vddv) v(vddp) v(vddn) v(drvp) i(vsup) i(vprobe)
run

* reference levels
let vsup = 0
meas tran vsup find v(vdd) at=1n
let half = 0.5*vsup
let settled = 0.99*vsup
let failed = 0

* rails before enable
let rest_v = 1
let rest_p = 1
let rest_n = 1
meas tran rest_v max v(vddv) from=0 to=1.9n
meas tran rest_p max v(vddp) from=0 to=1.9n
meas tran rest_n max v(vddn) from=0 to=1.9n
let rest_mv = 1000*max(max(rest_v, rest_p), rest_n)
if rest_mv < 50
  print rest_mv
else
  echo "Error: rails not empty before enable"
  let failed = 1
end

* wake time of the slowest rail
let t_en = -1
let t_v = -1
let t_p = -1
let t_n = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_v when v(vddv)=$&settled rise=1
meas tran t_p when v(vddp)=$&settled rise=1
meas tran t_n when v(vddn)=$&settled rise=1
if vsup > 0 & t_en > 0 & t_v > t_en & t_p > t_en & t_n > t_en & rest_mv < 50
  let wake_ns = 1e9*(max(max(t_v, t_p), t_n) - t_en)
  print wake_ns
else
  echo "Error: wake measure failed"
  let failed = 1
end

* largest inrush from VDD
let i_low = 1
meas tran i_low min i(vsup) from=1n to=39n
if i_low < 0
  let inrush_ma = -1000*i_low
  print inrush_ma
else
  echo "Error: inrush measure failed"
  let failed = 1
end

* droop on VDDP and coupling into VDDN and VDDV
let p_before = -1
let p_low = -1
let n_before = -1
let n_low = -1
let n_high = -1
let v_before = -1
let v_low = -1
let v_high = -1
let q_pulse = -1
let drvp_peak = -1
meas tran p_before find v(vddp) at=39.9n
meas tran p_low min v(vddp) from=39.9n to=45n
meas tran n_before find v(vddn) at=39.9n
meas tran n_low min v(vddn) from=39.9n to=45n
meas tran n_high max v(vddn) from=39.9n to=45n
meas tran v_before find v(vddv) at=39.9n
meas tran v_low min v(vddv) from=39.9n to=45n
meas tran v_high max v(vddv) from=39.9n to=45n
meas tran q_pulse integ i(vprobe) from=39.9n to=45n
meas tran drvp_peak max v(drvp) from=39.9n to=45n
if p_before > 0.99*vsup & p_low > 0 & n_before > 0 & n_low > 0 & n_high > 0 & v_before > 0 & v_low > 0 & v_high > 0 & drvp_peak > half
  let droop_pct = 100*(p_before - p_low)/vsup
  let shift_n = max(n_high - n_before, n_before - n_low)
  let shift_v = max(v_high - v_before, v_before - v_low)
  let coupled_pct = 100*max(shift_n, shift_v)/vsup
  print droop_pct
  print coupled_pct
else
  echo "Error: droop measure failed or DRVP did not pulse"
  let failed = 1
end
if q_pulse > 0
  let pulse_charge_pc = 1e12*q_pulse
  print pulse_charge_pc
else
  echo "Error: pulse charge measure failed"
  let failed = 1
end

* The switch gates sit between GATE and the VDD-tied channel and well, so they
* charge from VDD when enable rises and return that charge when it falls. The
* cycle ends 40 ns after enable falls, with the gates within 1 mV of VDD.
let q_wake = 0
let q_off = 0
let gate_end = -1
let i_end = 1
meas tran q_wake integ i(vsup) from=1n to=39n
meas tran q_off integ i(vsup) from=59n to=100n
meas tran gate_end find v(xheader.gate) at=100n
meas tran i_end avg i(vsup) from=95n to=100n
if q_wake < 0 & q_off < 0 & gate_end > vsup - 1m
  let wake_energy_pj = -1e12*q_wake*vsup
  let off_energy_pj = -1e12*q_off*vsup
  let cycle_energy_pj = wake_energy_pj + off_energy_pj
  let end_current_ua = -1e6*i_end
  print wake_energy_pj
  print off_energy_pj
  print cycle_energy_pj
  print end_current_ua
else
  echo "Error: enable cycle measure failed or the header still conducts"
  print q_wake q_off gate_end i_end
  let failed = 1
end

* fastest rise of the driver rails over any 100 ps before the pulse
* VDDV carries no load on this bench, so its rise says nothing about the core and
* is left out. Linearize last, because it makes a new current plot.
linearize v(vddp) v(vddn)
let step = time[1] - time[0]
let span = floor(100p/step + 0.5)
let last = floor(39n/step)
let upper = last - span
if span > 0 & upper > 0
  let rise_p = v(vddp)[$&span,$&last] - v(vddp)[0,$&upper]
  let rise_n = v(vddn)[$&span,$&last] - v(vddn)[0,$&upper]
  let rail_slew_v_per_ns = max(vecmax(rise_p), vecmax(rise_n))/(1e9*span*step)
  print rail_slew_v_per_ns
else
  echo "Error: rail slew measure failed"
  let failed = 1
end
.endc
.end
