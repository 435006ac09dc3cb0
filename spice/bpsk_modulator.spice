* BPSK modulator
.subckt bpsk_modulator X Y DATA EN XP YP XN YN SELP SELN VDDV VSS

* phase splitters
* An inverter feeds the P branch and an always-on gate the N branch, so both
* branches see each edge after one stage. The YB pull-down closes the P window,
* so it is twice the others.
XMNSX XB X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSX XB X VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNTX XD VDDV X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTX XD VSS X VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNSY YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSY YB Y VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNTY YD VDDV Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTY YD VSS Y VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* data and enable decode
XMNI DATAB DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI DATAB DATA VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNP1 SELPB DATA NP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 NP EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP1 SELPB DATA VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPP2 SELPB EN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNP3 SELP SELPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP3 SELP SELPB VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNN1 SELNB DATAB NN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 NN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 SELNB DATAB VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPN2 SELNB EN VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* active-high N select for the N driver's own clamp
XMNN3 SELN SELNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN3 SELN SELNB VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P branch steering, NAND with SELP
* The select device sits next to the output, so an idle branch's XP and YP
* stay clamped high while XB and YB still switch below it.
* Each output drives about 38 fF of wiring to the P driver (extracted core). The
* XP fall opens the P window and the YP rise closes it, so those two are strong,
* and the XP rise and YP fall, which come only on the falling CLK edge, are not.
XMNXP1 XP SELP MXP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNXP2 MXP XB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMPXP1 XP XB VDDV VDDV sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPXP2 XP SELP VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNYP1 YP SELP MYP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNYP2 MYP YB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPYP1 YP YB VDDV VDDV sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 ad=2.987 as=2.987 pd=21.18 ps=21.18
XMPYP2 YP SELP VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* N branch steering, NOR with SELNB, select device next to the output
* The XN rise opens the N window through the stack, so the static select device
* is the wider one and the switching device keeps its gate load down. The 12.25 um
* switching pfet and the 5 um YN pull-down hold both N edges back by about
* 15 ps at tt, because the N driver's nfet stack opens its window faster than the
* P driver's pfet stack, and the two pulses must be centred together.
XMPXN1 XN SELNB MXN VDDV sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMPXN2 MXN XD VDDV VDDV sky130_fd_pr__pfet_01v8 w=12.25 l=0.15 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
XMNXN1 XN XD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNXN2 XN SELNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPYN1 YN SELNB MYN VDDV sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPYN2 MYN YD VDDV VDDV sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNYN1 YN YD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNYN2 YN SELNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bpsk_modulator
