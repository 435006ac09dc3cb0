* impulse former
.subckt impulse_former AT AR X Y VDDV VSS

* reference path inverter, X falls on the rising CLK edge
XMPR X AR VDDV VDDV sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNR X AR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tunable path inverter, matched to the reference one
XMPT BT AT VDDV VDDV sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNT BT AT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverted delay stage, one inverter
* The 10 um pull-up sets the window at VCTRL = 0, tuned on the extracted core at tt.
* A narrower window leaves the N pulse so small that the output gate's input
* coupling decides its polarity.
XMPY Y BT VDDV VDDV sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Keep the pull-down weak: Y falls only on the falling CLK edge, and falling late
* keeps X ahead of Y there, so neither output gate fires.
XMNY Y BT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends impulse_former
