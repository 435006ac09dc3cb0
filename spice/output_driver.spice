* output driver
.subckt output_driver IN OUT VDDD VSS

* pre-driver, p/n of 3 for equal rise and fall (sizing.py)
XMN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 N1 IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* last stage, 20 um n in 4 um fingers for a 25 ps edge into 180 fF (sizing.py)
XMN2_1 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_2 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_4 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p/n of 2.6 matches the saturation currents, so both lobes have one slope (sizing.py)
XMP2_1 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_2 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_3 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_4 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_5 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_6 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_7 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_8 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_9 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_10 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_11 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_12 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_13 OUT N1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cw1 N1 VSS 3f
.ends output_driver
