power header standby current
.include spice/power_header.spice

* supply and enable held low
VSUP vdd 0 {vdd}
VEN en_source 0 0
REN en_source en 1k

* VCTRL at half supply through 10 kohm, onto the header's decoupling
VCTRL ctrl_source 0 {vdd/2}
RCTRL ctrl_source vctrl 10k

XHEADER vdd en vctrl vddv vddp vddn 0 power_header

* idle driver last stages on VDDP and VDDN, inputs low
RIDLEP drvp_in 0 50
XPP1 drvp drvp_in vddp vddp sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP2 drvp drvp_in vddp vddp sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP3 drvp drvp_in vddp vddp sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPP4 drvp drvp_in vddp vddp sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPN1 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN3 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN4 drvp drvp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP drvp loadp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
RLP loadp 0 50
RIDLEN drvn_in 0 50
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

* second header with its rails shorted to VSS, the leakage bound for any core load
VSUPB vddb 0 {vdd}
VENB en_b 0 0
RCTRLB ctrl_source vctrl_b 10k
XBOUND vddb en_b vctrl_b vddv_b vddp_b vddn_b 0 power_header
VSHORTV vddv_b 0 0
VSHORTP vddp_b 0 0
VSHORTN vddn_b 0 0

.options trtol=1 reltol=1e-4
.tran 1n 2u 0 1n

.control
set num_threads=1
save v(vddv) v(vddp) v(vddn) i(vsup) i(vsupb)
run

* average over the last 200 ns
let i_off = 1
let i_bound = 1
meas tran i_off avg i(vsup) from=1.8u to=2u
meas tran i_bound avg i(vsupb) from=1.8u to=2u
if i_off <= 0 & i_bound <= 0
  let off_ua = -1e6*i_off
  let off_rails_low_ua = -1e6*i_bound
  print off_ua
  print off_rails_low_ua
else
  echo "standby measure failed"
end

* check the rails have settled
let p_start = -1
let p_end = -1
meas tran p_start find v(vddp) at=1.6u
meas tran p_end find v(vddp) at=2u
if p_start > 0 & p_end > 0
  let rail_drift_mv = 1000*abs(p_end - p_start)
  print rail_drift_mv
else
  echo "rail drift measure failed"
end
.endc
.end
