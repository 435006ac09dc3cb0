power header standby current
.include spice/power_header.spice
.include spice/pulse_shaper.spice

* supply and enable held low
VSUP vdd 0 {vdd}
VEN en_source 0 0
REN en_source en 1k

* VCTRL at half supply through 10 kohm, onto the header's decoupling
VCTRL ctrl_source 0 {vdd/2}
RCTRL ctrl_source vctrl 10k

XHEADER vdd en vctrl vddv vddp vddn 0 power_header

* idle drivers on VDDP and VDDN, inputs low
RIDLEXP xcp 0 50
RIDLEYP ycp 0 50
XMNXP xgp xcp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPXP xgp xcp vddp vddp sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSXP xgp vctrl sxp 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCXP sxp vddp sxp 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNYP ygp ycp 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPYP ygp ycp vddp vddp sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMSYP ygp vctrl syp 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCYP syp vddp syp 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPGYP mgp ygp vddp vddp sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPGXP drvp xgp mgp vddp sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMNGXP drvp xgp 0 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XMNGYP drvp ygp 0 0 sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
RIDLEXN xcn 0 50
RIDLEYN ycn 0 50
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
  echo "Error: standby measure failed"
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
  echo "Error: rail drift measure failed"
end
.endc
.end
