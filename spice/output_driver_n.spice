* output driver, N branch
.subckt output_driver_n XN YN SELN DRVN VCTRL VDDN VSS

* local clamp select, SELL low until SELN passes about 1 V
XMNSEL1 SELB SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL1 SELB SELN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNSEL2 SELL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSEL2 SELL SELB VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage, a sixth of the second
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* X path, replica of the output NAND at a sixth, second input held high
XMNRXB MRX VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMNRXA XB XA MRX VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMPRXA XB XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPRXB XB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* X path, buffer and clamp
* With SELL low, XC is held high and XG low.
XMNBXS MBX SELL VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMNBXA XC XB MBX VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMPBXA XC XB VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPBXS XC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* X path, second tuned stage, as in the P driver
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPX2 XG XC VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Y path, a copy of the X path
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMNRYB MRY VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMNRYA YB YA MRY VSS sky130_fd_pr__nfet_01v8 w=4.65 l=0.15 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
XMPRYA YB YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPRYB YB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNBYS MBY SELL VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
XMNBYA YC YB MBY VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
XMPBYA YC YB VDDN VDDN sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPBYS YC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPY2 YG YC VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* output NAND, DRVN low while XG and YG are both high
* The dual of the P driver's NOR: 28 um stacked nfets against its 90 um stacked
* pfets, and 90 um pfets against its 28 um nfets.
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
.ends output_driver_n
