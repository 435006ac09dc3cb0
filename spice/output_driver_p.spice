* output driver, P branch
.subckt output_driver_p XP YP SELP DRVP VCTRL VDDP VSS

* local clamp select
* SELB stays high until SELP passes about 1 V, so the clamp holds through a wake
* while VDDV is still low. Its slow edges are harmless because SELP moves only
* between pulses.
XMNSEL SELB SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL SELB SELP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage
* A sixth of the second tuned stage in every device, loaded by a sixth of the
* output gate, so both tuned stages shift their edges alike and the tuned delay
* cancels in the window at every VCTRL.
XMNX1 XA XP VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XMPX1 XA XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMCX1 SX1 VDDP SX1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* X path, replica of the output NOR at a sixth, second input held low
XMPRXB MRX VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPRXA XB XA MRX VDDP sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNRXA XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMNRXB XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88

* X path, buffer and clamp
* The rail-side select device is twice the edge device, so the opening edge of the
* window is not held back by the stack. With SELB high, XC is held low and XG high.
XMPBXS MBX SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPBXA XC XB MBX VDDP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNBXA XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNBXS XC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* X path, second tuned stage at fan-out 2.8 into the output gate
* The 7.5 um switch and 12 um2 capacitor slow the gate input about 1.8 times at
* VCTRL = VDD (tune bench), which keeps the lobes of the long pulses together.
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPX2 XG XC VDDP VDDP sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMCX2 SX2 VDDP SX2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Y path, a copy of the X path
XMNY1 YA YP VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XMPY1 YA YP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMCY1 SY1 VDDP SY1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPRYB MRY VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPRYA YB YA MRY VDDP sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNRYA YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMNRYB YB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMPBYS MBY SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMPBYA YC YB MBY VDDP sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNBYA YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNBYS YC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPY2 YG YC VDDP VDDP sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMCY2 SY2 VDDP SY2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* output NOR, DRVP high while XG and YG are both low
* 90 um stacked pfets and 28 um nfets: the smallest gate that gives a full pulse
* of the right polarity at VCTRL = 0 at ss_cold within the energy budget. Its
* pull-up matches the N driver's stacked pull-down at tt.
XMPGY MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMPGX DRVP XG MG VDDP sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMNGX DRVP XG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNGY DRVP YG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends output_driver_p
