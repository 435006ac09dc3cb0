* power header
.subckt power_header VDD EN VCTRL VDDV VDDP VDDN VSS

* Enable inverter
* pulls the header gates low fast enough at ss_cold, l=0.18 for low standby leakage
XENN GATE EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the header gates at VDD in standby
XENP GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
CwGATE GATE VSS 5f

* Header switches
* Each rail has its own switch from the stiff VDD, so a driver pulse only droops
* its own branch. Use l=0.18 because at l=0.15 the ff_hot off current is
* 44 nA/um against 0.14 nA/um here.
* 80 um in eight fingers for 1% settling of 20 pF within about 10 ns at ss_cold (sizing.py)
XHVDDP1 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP2 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP3 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP4 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP5 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP6 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP7 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDP8 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 80 um, sized like the VDDP switch
XHVDDN1 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN2 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN3 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN4 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN5 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN6 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN7 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDN8 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 30 um in three fingers for the 7 pF core rail, settling ahead of VDDP
XHVDDV1 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDV2 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHVDDV3 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Decoupling
* 20 pF holds a 1 pC driver pulse to 2.8% droop at 1.8 V (sizing.py)
XCVDDP1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP4 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP5 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP6 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP7 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP8 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP9 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP10 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDP11 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 20 pF, sized like VDDP
XCVDDN1 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN2 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN3 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN4 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN5 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN6 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN7 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN8 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN9 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN10 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDN11 VDDN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 7 pF for the core
XCVDDV1 VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDV2 VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDV3 VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDDV4 VDDV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 9 pF on VCTRL, next to the core, holds the kickback of every tuned switch under
* 5 mV through 10 kohm (7.6 mV with 5.4 pF, delay_cell bench at tt)
XCVCTRL1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL4 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL5 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends power_header
