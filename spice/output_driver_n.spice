* output driver, N branch
.subckt output_driver_n XN YN DRVN VCTRL VDDN VSS

* first tuned stage of each path
* The native switch loads the node only below VCTRL less its threshold, so each
* path passes one tuned rising and one tuned falling edge and the window stays equal.
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* second tuned stage, a scaled copy of the first, sets the slope at the output gate
XMNX2 XG XA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX2 XG XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=7.8 l=7.8 ad=2.262 as=2.262 pd=16.18 ps=16.18
XMNY2 YG YA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPY2 YG YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=7.8 l=7.8 ad=2.262 as=2.262 pd=16.18 ps=16.18

* output NAND, DRVN low while XG and YG are both high
* YG's pull-down sits at ground, so the stack node is empty between pulses
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* wiring
CwXA XA VSS 2f
CwYA YA VSS 2f
CwXG XG VSS 2f
CwYG YG VSS 2f
CwMG MG VSS 2f
.ends output_driver_n
