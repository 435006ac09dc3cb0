* impulse former
.subckt impulse_former AT AR P VDDV VSS

* tunable path inverter
* high trip point, so the tuning stays linear up to VCTRL = VDD
XMPT BT AT VDDV VDDV sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* drives the falling BT edge into the delay stage
XMNT BT AT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference path inverter
* matched to the tunable path inverter
XMPR X AR VDDV VDDV sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched to the tunable path inverter
XMNR X AR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay stage, three inverters so that it still inverts
* Two extra stages set W near 120 ps at VCTRL = 0 at tt, close to the shortest pulse
* that still crosses the steering path.
XMPD1 D1 BT VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMND1 D1 BT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 D2 D1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMND2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD Y D2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Y only falls on the edge that fires no pulse
XMND Y D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output NOR
* pull-down that ends the pulse
XMNY P Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to the Y pull-down
XMNX P X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The Y device sits at the supply end so that M is precharged to VDDV between
* pulses and the rising P edge starts with charge sharing from M.
XMPY M Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide stack for the rising P edge into the modulator
XMPX P X M VDDV sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wiring
CwBT BT VSS 2f
CwX X VSS 2f
CwY Y VSS 2f
CwM M VSS 1f
CwD1 D1 VSS 1f
CwD2 D2 VSS 1f
CwP P VSS 3f
.ends
