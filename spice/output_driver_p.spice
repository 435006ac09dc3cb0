* output driver, P branch
.subckt output_driver_p XP YP SELP DRVP VCTRL VDDP VSS

* local clamp select
* SELB stays high until SELP passes about 1 V, so the clamp holds through a wake
* while VDDV is still low. Its slow edges are harmless because SELP moves only
* between pulses.
XMNSEL SELB SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL SELB SELP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage
* The same in all four paths and loaded by a replica gate of about a sixth, so the
* tuned delay of the first stages cancels in the window at every VCTRL.
XMNX1 XA XP VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPX1 XA XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 SX1 VDDP SX1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* X path, replica of the output NOR, second input held low
* The 3.2 um pull-down opens the window. An nfet edge slows more at hot than at
* cold, where the output NOR's own pfets are slowest, so the P window holds its
* width over temperature (3.65 um gave the P pulse 30 ps more at ss_hot).
XMPRXB MRX VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMPRXA XB XA MRX VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNRXA XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMNRXB XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88

* X path, buffer and clamp
* The rail-side select device is wider than the edge device, so the opening edge of the
* window is not held back by the stack. With SELB high, XC is held low and XG high.
XMPBXS MBX SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPBXA XC XB MBX VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBXA XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBXS XC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* X path, second tuned stage
* Each second tuned stage is sized for the gate input it drives (89 um here,
* 158 um at YG), so all four gate inputs of both drivers slew alike. The switch
* uses a width that the PDK's own model bins cover.
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
XMPX2 XG XC VDDP VDDP sky130_fd_pr__pfet_01v8 w=22.8 l=0.15 ad=6.612 as=6.612 pd=46.18 ps=46.18
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCX2 SX2 VDDP SX2 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=2.3 ad=0.667 as=0.667 pd=5.18 ps=5.18

* Y path
* The replica's 9.8 um rail pfet holds back the YB rise that closes the window,
* more at cold than at hot, for the same reason as the X pull-down above.
XMNY1 YA YP VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPY1 YA YP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 SY1 VDDP SY1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMPRYB MRY VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18
XMPRYA YB YA MRY VDDP sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNRYA YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMNRYB YB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPBYS MBY SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMPBYA YC YB MBY VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBYA YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBYS YC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=14.6 l=0.15 ad=4.234 as=4.234 pd=29.78 ps=29.78
XMPY2 YG YC VDDP VDDP sky130_fd_pr__pfet_01v8 w=40.5 l=0.15 ad=11.745 as=11.745 pd=81.58 ps=81.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCY2 SY2 VDDP SY2 VSS sky130_fd_pr__nfet_01v8 w=3.55 l=3.55 ad=1.0295 as=1.0295 pd=7.68 ps=7.68

* output NOR, DRVP high while XG and YG are both low
* The opening pfet sits at DRVP and the late input's pfet at the rail, so the
* stack's middle node recharges from the rail while the window is shut.
* The opening pfet is 75 um because its gate overlap makes the precursor, and a
* wider one raised it past 10% of the peak at ss_cold. The 130 um rail pfet gives
* the stack its drive, and 100 um left the P pulse a runt at ss_cold below 0.1 V.
* It is two 65 um parts, because the PDK's own model bins stop at 100 um.
* The 28.5 um nfet closes the window. The 14 um rest-hold nfet is half of it,
* because 9 um let OUT move 7% of the peak on the falling CLK edge at ss.
XMPGY MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=65 l=0.15 ad=18.85 as=18.85 pd=130.58 ps=130.58
XMPGY_2 MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=65 l=0.15 ad=18.85 as=18.85 pd=130.58 ps=130.58
XMPGX DRVP XG MG VDDP sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMNGX DRVP XG VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMNGY DRVP YG VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.15 ad=8.265 as=8.265 pd=57.58 ps=57.58
.ends output_driver_p
