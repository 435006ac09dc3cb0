* clock receiver
.subckt clock_receiver CLK CKT CKR VDDV VSS

* first stage, small to keep the pin load near 4 fF
* p/n of 3 gives equal rise and fall (sizing.py, inverter table)
XMN1 N1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 N1 CLK VDDV VDDV sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second stage, taper of 2
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 N2 N1 VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* last stage doubled, one inverter for each path so the loads stay apart
XMNT CKT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT CKT N2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR CKR N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR CKR N2 VDDV VDDV sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clock_receiver
