* output driver, N branch
.subckt output_driver_n XN YN SELN DRVN VCTRL VDDN VSS

* local clamp select, low until SELN is well up
XMNSEL1 SELB SELN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL1 SELB SELN VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNSEL2 SELL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSEL2 SELL SELB VDDN VDDN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage
XMNX1 XA XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.8337 l=0.15 ad=0.5318 as=0.5318 pd=4.2474 ps=4.2474
XMPX1 XA XN VDDN VDDN sky130_fd_pr__pfet_01v8 w=5.001 l=0.15 ad=1.4503 as=1.4503 pd=10.582 ps=10.582
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.3336 l=0.5 ad=0.3867 as=0.3867 pd=3.2472 ps=3.2472
XMCX1 SX1 VDDN SX1 VSS sky130_fd_pr__nfet_01v8 w=1.5515 l=1.5515 ad=0.4499 as=0.4499 pd=3.683 ps=3.683
* scaled replica of the output NAND
XMNRXB MRX VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMNRXA XB XA MRX VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMPRXA XB XA VDDN VDDN sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMPRXB XB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
* buffer and clamp
XMNBXS MBX SELL VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMNBXA XC XB MBX VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBXA XC XB VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMPBXS XC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* second tuned stage
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPX2 XG XC VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX2 SX2 VDDN SX2 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18

* Y path, first tuned stage
XMNY1 YA YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.8337 l=0.15 ad=0.5318 as=0.5318 pd=4.2474 ps=4.2474
XMPY1 YA YN VDDN VDDN sky130_fd_pr__pfet_01v8 w=5.001 l=0.15 ad=1.4503 as=1.4503 pd=10.582 ps=10.582
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.3336 l=0.5 ad=0.3867 as=0.3867 pd=3.2472 ps=3.2472
XMCY1 SY1 VDDN SY1 VSS sky130_fd_pr__nfet_01v8 w=1.5515 l=1.5515 ad=0.4499 as=0.4499 pd=3.683 ps=3.683
* scaled replica of the output NAND
XMNRYB MRY VDDN VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMNRYA YB YA MRY VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMPRYA YB YA VDDN VDDN sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMPRYB YB VDDN VDDN VDDN sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
* buffer and clamp
XMNBYS MBY SELL VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMNBYA YC YB MBY VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMPBYA YC YB VDDN VDDN sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
XMPBYS YC SELL VDDN VDDN sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* second tuned stage
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPY2 YG YC VDDN VDDN sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY2 SY2 VDDN SY2 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output NAND
XMNGY MG YG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNGX DRVN XG MG VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMPGX DRVN XG VDDN VDDN sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMPGY DRVN YG VDDN VDDN sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
.ends output_driver_n
