* output driver, P branch
.subckt output_driver_p XP YP DRVP VCTRL VDDP VSS

* first tuned stage of each path
* Each path passes one tuned rising and one tuned falling edge, so the tuned
* delay cancels in the window. Both tuned stages are the same size and drive the
* same gate, so the cancellation holds at every VCTRL.
* 10 and 26 um for a fan-out near 2.3 into the output gate
XMNX1 XA XP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX1 XA XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
* The 8 um native switch charges only part of the 16 um2 capacitor within an edge,
* so a larger switch or capacitor adds energy but little slope.
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX1 SX1 VDDP SX1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY1 YA YP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPY1 YA YP VDDP VDDP sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY1 SY1 VDDP SY1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica of the output NOR as the first stage's load, second input held on
XMPRXB MRX VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPRXA XB XA MRX VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNRXA XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNRXB XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMPRYA MRY YA VDDP VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPRYB YB VSS MRY VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNRYA YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNRYB YB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58

* buffers into the second tuned stage
XMNXB2 XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPXB2 XC XB VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNYB2 YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPYB2 YC YB VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second tuned stage, a copy of the first
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX2 XG XC VDDP VDDP sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX2 SX2 VDDP SX2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPY2 YG YC VDDP VDDP sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY2 SY2 VDDP SY2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NOR, DRVP high while XG and YG are both low
* YG's pull-up sits at the rail, so the stack node is charged between pulses.
* The 60 um stack and 22 um pull-downs put the switching point near 0.83 V, where
* the NAND of the N driver switches too.
XMPGY MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPGX DRVP XG MG VDDP sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNGX DRVP XG VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMNGY DRVP YG VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
.ends output_driver_p
