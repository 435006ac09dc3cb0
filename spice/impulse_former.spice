* impulse former
.subckt impulse_former AT AR X Y VDDV VSS

* reference path taper, X falls on the rising CLK edge
* 1 and 3 um keep the delay cell's own load small, so its tuned node sets the edge
XMNR1 R1 AR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR1 R1 AR VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fan-out 2
XMNR2 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2 R2 R1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 4 and 12 um give X a 75 ps edge into the splitters and their wiring (edge bench, tt)
XMNR3 X R2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR3 X R2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tunable path taper, its first two stages equal to the reference ones
XMNT1 T1 AT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT1 T1 AT VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNT2 T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2 T2 T1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNT3 BT T2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3 BT T2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* inverted delay stage, one inverter
* The tunable path's wiring adds about 25 ps to the window on the extracted core,
* which with this stage gives the window at VCTRL = 0.
* Y falls only on the falling CLK edge, where a weak pull-down keeps it behind
* the rise of X, so neither output gate fires there.
XMPY Y BT VDDV VDDV sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNY Y BT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends impulse_former
