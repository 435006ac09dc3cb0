power header wake, droop and coupling
.include spice/power_header.spice

* supply and enable
VSUP vdd 0 {vdd}
VEN en_source 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)
REN en_source en 1k

* VCTRL at half supply through 10 kohm, onto the header's decoupling
VCTRL ctrl_source 0 {vdd/2}
RCTRL ctrl_source vctrl 10k

XHEADER vdd en vctrl vddv vddp vddn 0 power_header

* rails start discharged
.ic v(vddv)=0 v(vddp)=0 v(vddn)=0

* P driver last stage on VDDP, fired at 40 ns
VPULSE pulse_source 0 pulse(0 {vdd} 40n 25p 25p 110p 1u)
RPULSE pulse_source drvp_in 50
VPROBE vddp drvp_supply 0
XPP1 drvp drvp_in drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP2 drvp drvp_in drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP3 drvp drvp_in drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP4 drvp drvp_in drvp_supply drvp_supply sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN1 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN3 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN4 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP drvp loadp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
RLP loadp 0 50

* idle N driver last stage on VDDN
RIDLE drvn_in 0 50
XNP1 drvn drvn_in vddn vddn sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNP2 drvn drvn_in vddn vddn sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNP3 drvn drvn_in vddn vddn sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNP4 drvn drvn_in vddn vddn sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNN1 drvn drvn_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 drvn drvn_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN3 drvn drvn_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN4 drvn drvn_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN drvn loadn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
RLN loadn 0 50

.options trtol=1 reltol=1e-4
.tran 1p 50n 0 2p

.control
set num_threads=1
save v(vdd) v(en) v(vddv) v(vddp) v(vddn) i(vsup) i(vprobe)
run

* reference levels
let vsup = 0
meas tran vsup find v(vdd) at=1n
let half = 0.5*vsup
let settled = 0.99*vsup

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
  echo "rails not discharged before enable"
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
if vsup > 0 & t_en > 0 & t_v > 0 & t_p > 0 & t_n > 0 & rest_mv < 50
  let wake_ns = 1e9*(max(max(t_v, t_p), t_n) - t_en)
  print wake_ns
else
  echo "wake measure failed"
end

* energy drawn during wake
let q_wake = 0
meas tran q_wake integ i(vsup) from=1n to=39n
if q_wake < 0
  let wake_energy_pj = -1e12*q_wake*vsup
  print wake_energy_pj
else
  echo "wake energy measure failed"
end
let i_low = 1
meas tran i_low min i(vsup) from=1n to=39n
if i_low < 0
  let inrush_ma = -1000*i_low
  print inrush_ma
else
  echo "inrush measure failed"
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
meas tran p_before find v(vddp) at=39.9n
meas tran p_low min v(vddp) from=39.9n to=50n
meas tran n_before find v(vddn) at=39.9n
meas tran n_low min v(vddn) from=39.9n to=50n
meas tran n_high max v(vddn) from=39.9n to=50n
meas tran v_before find v(vddv) at=39.9n
meas tran v_low min v(vddv) from=39.9n to=50n
meas tran v_high max v(vddv) from=39.9n to=50n
meas tran q_pulse integ i(vprobe) from=39.9n to=50n
if p_before > 0 & p_low > 0 & n_before > 0 & n_low > 0 & n_high > 0 & v_before > 0 & v_low > 0 & v_high > 0
  let droop_pct = 100*(p_before - p_low)/vsup
  let shift_n = max(n_high - n_before, n_before - n_low)
  let shift_v = max(v_high - v_before, v_before - v_low)
  let coupled_pct = 100*max(shift_n, shift_v)/vsup
  print droop_pct
  print coupled_pct
else
  echo "droop measure failed"
end
if q_pulse > 0
  let pulse_charge_pc = 1e12*q_pulse
  print pulse_charge_pc
else
  echo "pulse charge measure failed"
end
.endc
.end
