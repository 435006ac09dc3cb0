* output driver, N branch
.subckt output_driver_n XN YN DRVN VCTRL VDDN VSS

* first tuned stage of each path
* Each path passes one tuned rising and one tuned falling edge, so the tuned
* delay cancels in the window. Both tuned stages are the same size and drive the
* same gate, so the cancellation holds at every VCTRL.
* 10 and 26 um for a fan-out near 2.3 into the output gate
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
* The 8 um native switch charges only part of the 16 um2 capacitor within an edge,
* so a larger switch or capacitor adds energy but little slope.
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of the output NAND as the first stage's load, second input held on
XMNRXB MRX VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNRXA XB XA MRX VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMPRXA XB XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPRXB XB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNRYA MRY YA VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNRYB YB VDDN MRY VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMPRYA YB YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPRYB YB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* buffers into the second tuned stage
XMNXB2 XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXB2 XC XB VDDN VDDN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNYB2 YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYB2 YC YB VDDN VDDN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second tuned stage, a copy of the first
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX2 XG XC VDDN VDDN sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPY2 YG YC VDDN VDDN sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NAND, DRVN low while XG and YG are both high
* YG's pull-down sits at ground, so the stack node is empty between pulses.
* The dual of the P driver's NOR, switching near 0.86 V
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends output_driver_n
