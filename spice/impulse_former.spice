* impulse former
.subckt impulse_former AT AR X Y VDDV VSS

* reference path taper, X falls on the rising CLK edge
* Fan-out 2 to 3 a stage, so the delay cell's slow edge is sharpened before the
* modulator's 50 fF
XMNR1 R1 AR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 R1 AR VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR2 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2 R2 R1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR3 X R2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPR3 X R2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* tunable path taper, the same first two stages
XMNT1 T1 AT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT1 T1 AT VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNT2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2 T2 T1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNT3 BT T2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPT3 BT T2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* inverted delay stage, three inverters
* Three fan-out-1 stages set the window at VCTRL = 0, and they scale with the
* corner as the rest of the chain does.
XMND1 D1 BT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD1 D1 BT VDDV VDDV sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMND2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 D2 D1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNY Y D2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPY Y D2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends impulse_former
