* BPSK modulator
.subckt bpsk_modulator P DATA EN INP INN VDDV VSS

* input buffer, so the former sees 12 um of gate and the splitter gets 20 ps edges
XMNB1 PI P VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB1 PI P VDDV VDDV sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNB2 PF PI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB2 PF PI VDDV VDDV sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* splitter, inverter for the N branch
* Weak n and strong p narrow the low pulse on PB, so both branches leave with one
* width. The 3.4 um n was tuned on the tune bench at tt.
XMNS PB PF VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMPS PB PF VDDV VDDV sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* splitter, always-on gate for the P branch
* wide, so its delay matches the inverter's into the same load
XMNA PD VDDV PF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA PD VSS PF VDDV sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* data and enable decode
XMNI DATAB DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI DATAB DATA VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* select P: NAND of DATA and EN, then inverter
XMNP1 SELPB DATA NP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 NP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP1 SELPB DATA VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP2 SELPB EN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNP3 SELP SELPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPP3 SELP SELPB VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* select N: NAND of DATA-bar and EN, then inverter
XMNN1 SELNB DATAB NN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 NN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 SELNB DATAB VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN2 SELNB EN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNN3 SELN SELNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN3 SELN SELNB VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* P branch steering gate and low clamp
* 6 um n and 18 um p keep the driver input edges near 25 ps
XMNG1 INP SELP PD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPG1 INP SELPB PD VDDV sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* clamp holds the driver input at its rest level, small because it only fights leakage
XMNC1 INP SELPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* N branch steering gate and high clamp
XMNG2 INN SELN PB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPG2 INN SELNB PB VDDV sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPC2 INN SELN VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cw1 PI VSS 1f
Cw2 PF VSS 3f
Cw3 PB VSS 3f
Cw4 PD VSS 3f
Cw5 INP VSS 3f
Cw6 INN VSS 3f
Cw7 SELP VSS 1f
Cw8 SELPB VSS 1f
Cw9 SELN VSS 1f
Cw10 SELNB VSS 1f
.ends bpsk_modulator
