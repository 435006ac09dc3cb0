* delay cell
.subckt delay_cell IN OUT CTRL VDDV VSS

* pull-up drives the tuned rising edge; 3 um keeps the IN edge near 35 ps
XMP1 OUT IN VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pull-down, only has to reset OUT and S between pulses
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The switch is a native device so that it conducts from VCTRL = 0. A 1.8 V
* switch leaves the lowest 0.6 V of VCTRL dead (sizing.py) and steepens the rest beyond
* 10 ps per 100 mV. At 2.75 um it still charges only part of the capacitor within
* the edge, which keeps W close to linear in VCTRL.
XMS OUT CTRL S VSS sky130_fd_pr__nfet_03v3_nvt w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08

* load capacitor, inverted while S stays below VDDV - Vt
* 20 um2 puts the longest pulse above 350 ps at ff_hot (tune bench)
XMC S VDDV S VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
