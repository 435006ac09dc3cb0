* output driver, N branch
.subckt output_driver_n XN YN SELN DRVN VCTRL VDDN VSS

* local clamp select, SELL low until SELN passes about 1 V
XMNSEL1 SELB SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL1 SELB SELN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNSEL2 SELL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSEL2 SELL SELB VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage, as in the P driver
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* X path, replica of the output NAND, second input held high
* The 8.5 um pull-up opens the window. A pfet edge slows more at cold than at
* hot, where the output NAND's own nfets are slowest, so the N window holds its
* width over temperature.
XMNRXB MRX VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMNRXA XB XA MRX VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPRXA XB XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMPRXB XB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88

* X path, buffer and clamp
* With SELL low, XC is held high and XG low.
XMNBXS MBX SELL VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMNBXA XC XB MBX VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBXA XC XB VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMPBXS XC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, second tuned stage, sized for its 62 um gate input
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMPX2 XG XC VDDN VDDN sky130_fd_pr__pfet_01v8 w=15.8 l=0.15 ad=4.582 as=4.582 pd=32.18 ps=32.18
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Y path
* The replica's 2.3 um rail nfet holds back the YB fall and the 14 um buffer
* pull-up speeds the YC rise, which sets the N pulse against the P pulse.
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMNRYB MRY VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMNRYA YB YA MRY VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPRYA YB YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMPRYB YB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNBYS MBY SELL VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMNBYA YC YB MBY VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBYA YC YB VDDN VDDN sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPBYS YC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11.9 l=0.15 ad=3.451 as=3.451 pd=24.38 ps=24.38
XMPY2 YG YC VDDN VDDN sky130_fd_pr__pfet_01v8 w=32.9 l=0.15 ad=9.541 as=9.541 pd=66.38 ps=66.38
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=3.6 l=3.6 ad=1.044 as=1.044 pd=7.78 ps=7.78

* output NAND, DRVN low while XG and YG are both high
* The opening nfet sits at DRVN and the late input's nfet at the rail, as in the
* NOR. The 38 um stack gives the N pulse its full swing at ss_hot, and the 91 um
* pfet closes the window. The 24 um rest-hold pfet is a quarter of it, because
* OUT must stay within about 5% of the peak on the falling CLK edge at ss.
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=91 l=0.15 ad=26.39 as=26.39 pd=182.58 ps=182.58
.ends output_driver_n
