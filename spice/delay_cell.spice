* delay cell
.subckt delay_cell IN OUT CTRL VDDV VSS

* pull-up drives the tuned rising edge; 3 um keeps the IN edge near 35 ps
XMP1 OUT IN VDDV VDDV sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pull-down, only has to reset OUT and S between pulses
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The switch is a native device so that it conducts from VCTRL = 0. A 1.8 V
* switch leaves the lowest 0.6 V of VCTRL dead (sizing.py) and steepens the rest beyond
* 10 ps per 100 mV.
* Four separate 0.7 um instances keep to the widths that the kit's own ngspice library
* models at L = 0.5 um (0.42, 0.7, 1, 4 and 10 um). ngspice bins an nf device by its
* total width, and m would share one mismatch draw. The narrow switch charges little
* of the capacitor within the edge at low VCTRL and most of it near VDD, so the
* capacitor lengthens the long end and leaves the short end at ss in place.
XMS1 OUT CTRL S VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMS2 OUT CTRL S VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMS3 OUT CTRL S VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMS4 OUT CTRL S VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* load capacitor, inverted while S stays below VDDV - Vt
* 12.6 um2 puts the longest pulse at 300 ps at ff_hot (tune bench). Every further
* um2 costs about 0.035 pJ at tt.
XMC S VDDV S VSS sky130_fd_pr__nfet_01v8 w=3.55 l=3.55 ad=1.0295 as=1.0295 pd=7.68 ps=7.68
.ends
