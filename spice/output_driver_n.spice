* output driver, N branch
.subckt output_driver_n XN YN SELN DRVN VCTRL VDDN VSS

* local clamp select, SELL low until SELN passes about 1 V
XMNSEL1 SELB SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL1 SELB SELN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNSEL2 SELL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSEL2 SELL SELB VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage, a sixth of the second
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* X path, replica of the output NAND at a sixth, second input held high
XMNRXB MRX VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMNRXA XB XA MRX VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPRXA XB XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMPRXB XB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88

* X path, buffer and clamp
* With SELL low, XC is held high and XG low.
XMNBXS MBX SELL VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMNBXA XC XB MBX VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBXA XC XB VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMPBXS XC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, second tuned stage, as in the P driver
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 ad=1.2615 as=1.2615 pd=9.28 ps=9.28
XMPX2 XG XC VDDN VDDN sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=1.95 l=1.95 ad=0.5655 as=0.5655 pd=4.48 ps=4.48

* Y path, a copy of the X path
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMNRYB MRY VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMNRYA YB YA MRY VSS sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88
XMPRYA YB YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMPRYB YB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.65 l=0.15 ad=3.3785 as=3.3785 pd=23.88 ps=23.88
XMNBYS MBY SELL VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMNBYA YC YB MBY VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBYA YC YB VDDN VDDN sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPBYS YC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPY2 YG YC VDDN VDDN sky130_fd_pr__pfet_01v8 w=30.5 l=0.15 ad=8.845 as=8.845 pd=61.58 ps=61.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=3.1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* output NAND, DRVN low while XG and YG are both high
* The dual of the P driver's NOR: 22 um stacked nfets against its 70 um stacked
* pfets, and 70 um pfets against its 22 um nfets.
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.15 ad=8.265 as=8.265 pd=57.58 ps=57.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.15 ad=8.265 as=8.265 pd=57.58 ps=57.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=18.2 l=0.15 ad=5.278 as=5.278 pd=36.98 ps=36.98
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=91 l=0.15 ad=26.39 as=26.39 pd=182.58 ps=182.58
.ends output_driver_n
