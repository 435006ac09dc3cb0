* output driver, P branch
.subckt output_driver_p XP YP SELP DRVP VCTRL VDDP VSS

* local clamp select, high until SELP is well up
XMNSEL SELB SELP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSEL SELB SELP VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X path, first tuned stage
XMNX1 XA XP VSS VSS sky130_fd_pr__nfet_01v8 w=1.8337 l=0.15 ad=0.5318 as=0.5318 pd=4.2474 ps=4.2474
XMPX1 XA XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.001 l=0.15 ad=1.4503 as=1.4503 pd=10.582 ps=10.582
XMSX1 XA VCTRL SX1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.3336 l=0.5 ad=0.3867 as=0.3867 pd=3.2472 ps=3.2472
XMCX1 SX1 VDDP SX1 VSS sky130_fd_pr__nfet_01v8 w=1.5515 l=1.5515 ad=0.4499 as=0.4499 pd=3.683 ps=3.683
* scaled replica of the output NOR
XMPRXB MRX VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMPRXA XB XA MRX VDDP sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMNRXA XB XA VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMNRXB XB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
* buffer and clamp
XMPBXS MBX SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPBXA XC XB MBX VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBXA XC XB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBXS XC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* second tuned stage
XMNX2 XG XC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPX2 XG XC VDDP VDDP sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSX2 XG VCTRL SX2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCX2 SX2 VDDP SX2 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18

* Y path, first tuned stage
XMNY1 YA YP VSS VSS sky130_fd_pr__nfet_01v8 w=1.8337 l=0.15 ad=0.5318 as=0.5318 pd=4.2474 ps=4.2474
XMPY1 YA YP VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.001 l=0.15 ad=1.4503 as=1.4503 pd=10.582 ps=10.582
XMSY1 YA VCTRL SY1 VSS sky130_fd_pr__nfet_03v3_nvt w=1.3336 l=0.5 ad=0.3867 as=0.3867 pd=3.2472 ps=3.2472
XMCY1 SY1 VDDP SY1 VSS sky130_fd_pr__nfet_01v8 w=1.5515 l=1.5515 ad=0.4499 as=0.4499 pd=3.683 ps=3.683
* scaled replica of the output NOR
XMPRYB MRY VSS VDDP VDDP sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMPRYA YB YA MRY VDDP sky130_fd_pr__pfet_01v8 w=15.003 l=0.15 ad=4.3509 as=4.3509 pd=30.586 ps=30.586
XMNRYA YB YA VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
XMNRYB YB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.6676 l=0.15 ad=1.3536 as=1.3536 pd=9.9152 ps=9.9152
* buffer and clamp
XMPBYS MBY SELB VDDP VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPBYA YC YB MBY VDDP sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMNBYA YC YB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNBYS YC SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* second tuned stage
XMNY2 YG YC VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMPY2 YG YC VDDP VDDP sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSY2 YG VCTRL SY2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCY2 SY2 VDDP SY2 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output NOR
XMPGY MG YG VDDP VDDP sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMPGX DRVP XG MG VDDP sky130_fd_pr__pfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMNGX DRVP XG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMNGY DRVP YG VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends output_driver_p
