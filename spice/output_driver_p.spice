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
XMNX1 XA XP VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPX1 XA XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 SX1 VDDP SX1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* X path, replica of the output NOR at a sixth, second input held low
XMPRXB MRX VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMPRXA XB XA MRX VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNRXA XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMNRXB XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88

* X path, buffer and clamp
* The rail-side select device is wider than the edge device, so the opening edge of the
* window is not held back by the stack. With SELB high, XC is held low and XG high.
XMPBXS MBX SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPBXA XC XB MBX VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBXA XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBXS XC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* X path, second tuned stage at fan-out 2.8 into the output gate
* The 6 um switch and 7.3 um2 capacitor slow the gate input as VCTRL rises,
* which keeps the lobes of the long pulses together. More capacitance
* moves the spectral peak up but costs energy at VCTRL = VDD.
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=10.7 l=0.15 ad=3.103 as=3.103 pd=21.98 ps=21.98
XMPX2 XG XC VDDP VDDP sky130_fd_pr__pfet_01v8 w=29.6 l=0.15 ad=8.584 as=8.584 pd=59.78 ps=59.78
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCX2 SX2 VDDP SX2 VSS sky130_fd_pr__nfet_01v8 w=2.95 l=2.95 ad=0.8555 as=0.8555 pd=6.48 ps=6.48

* Y path, a copy of the X path
XMNY1 YA YP VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPY1 YA YP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 SY1 VDDP SY1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPRYB MRY VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMPRYA YB YA MRY VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNRYA YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMNRYB YB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPBYS MBY SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPBYA YC YB MBY VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBYA YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBYS YC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18
XMPY2 YG YC VDDP VDDP sky130_fd_pr__pfet_01v8 w=35.4 l=0.15 ad=10.266 as=10.266 pd=71.38 ps=71.38
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCY2 SY2 VDDP SY2 VSS sky130_fd_pr__nfet_01v8 w=3.32 l=3.32 ad=0.9628 as=0.9628 pd=7.22 ps=7.22

* output NOR, DRVP high while XG and YG are both low
* 70 um stacked pfets and 22 um nfets. A larger gate shortens the pulse at ss but
* costs its own charge and the tuned charge of both inputs, and the energy budget
* stops it here.
XMPGY MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=110 l=0.15 ad=31.9 as=31.9 pd=220.58 ps=220.58
XMPGX DRVP XG MG VDDP sky130_fd_pr__pfet_01v8 w=110 l=0.15 ad=31.9 as=31.9 pd=220.58 ps=220.58
XMNGX DRVP XG VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNGY DRVP YG VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.15 ad=8.265 as=8.265 pd=57.58 ps=57.58
.ends output_driver_p
