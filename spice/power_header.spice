* power header
.subckt power_header VDD EN VCTRL VDDV VDDP VDDN VSS

* Enable inverters
* The soft-start switches turn on at once and ramp the empty rails over a few
* nanoseconds, so every driver node follows its own rail and its clamp holds.
* A rail that jumps in under a nanosecond outruns the clamps, and the output
* gates fire a lobe of about a third of the pulse before the first edge.
XENNF SOFT EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENPF SOFT EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turns the switches off within about 10 ns of EN falling
XENP GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Main switch gate pull-down
* Pull the gate down on a current that the rails do not set. A pull-down gated by
* the rails grows as they rise and turns the hand-over into a snap (1.36 V/ns at
* ff_cold). XENN1 follows EN into the poly resistor instead, so the gate falls at
* about (VDD - Vt)/(R*C) whatever the rails do.
* 4 um keeps the follower's own drop small
XENN1 GATE EN SINK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.3 kohm at tt lets the soft-start take the driver rails past their clamp level
* before the switches conduct, holds the hand-over to 0.63 V/ns at ff_hot and
* settles every rail within 1% 12.6 ns after EN at ss_cold
XRPD SINK VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8

* Finisher
* The resistor alone leaves a slow tail on the gate, and the first pulse at
* ss_cold then comes out 6.8% longer than the settled one. A small replica of the
* switches latches DONE once the gate is well past their threshold, and XFINISH
* empties the gate. DONEB turns the reference off, so the latch draws nothing
* while EN is high.
* 4 um cuts the replica while EN is low, so XCLEAR clears DONE without a fight
XARM SENSE SOFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um against the 0.42/4 reference trips 1.6 to 3.7 ns after the rails are within 1%
XREPLICA DONE GATE SENSE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDONEP DONEB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDONEN DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLEAR DONE SOFT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 um takes the gate from the trip level to 20 mV in 2 to 4 ns
XFINISH GATE DONE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Soft-start switches, long to limit the charging current
XSVDDV VDDV SOFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSVDDP VDDP SOFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSVDDN VDDN SOFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Header switches
* Each rail has its own switch, so one driver's pulse does not move the other's
* rest level. Use l=0.18 because at l=0.15 the ff_hot off current is 44 nA/um
* against 0.14 nA/um here. Nothing but the core sits behind a switch, so the
* on-resistance alone must hold the rail during a pulse.
* 700 um in 20 um fingers holds VDDP within 2.4% during a pulse at tt (2.8% at ss_hot)
XHVDDP1 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP2 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP3 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP4 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP5 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP6 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP7 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP8 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP9 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP10 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP11 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP12 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP13 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP14 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP15 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP16 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP17 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP18 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP19 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP20 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP21 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP22 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP23 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP24 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP25 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP26 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP27 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP28 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP29 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP30 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP31 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP32 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP33 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP34 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDP35 VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 700 um, sized like the VDDP switch
XHVDDN1 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN2 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN3 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN4 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN5 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN6 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN7 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN8 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN9 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN10 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN11 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN12 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN13 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN14 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN15 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN16 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN17 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN18 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN19 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN20 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN21 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN22 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN23 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN24 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN25 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN26 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN27 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN28 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN29 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN30 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN31 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN32 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN33 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN34 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDN35 VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 280 um holds VDDV within 2% at a clock edge on the extracted core at tt
XHVDDV1 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV2 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV3 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV4 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV5 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV6 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV7 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV8 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV9 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV10 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV11 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV12 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV13 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHVDDV14 VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Decoupling
* 25 pF on VDD ahead of the switches holds one pulse's 1.25 pC to 2.7% of 1.8 V
* before the supply lead responds. The rails behind the switches carry no MIM,
* because every wake would charge it from empty.
XCVDD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD11 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD12 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD13 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVDD14 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 9 pF on VCTRL, next to the core, holds the kickback of every tuned switch under
* 5 mV through 10 kohm (7.6 mV with 5.4 pF, delay_cell bench at tt)
XCVCTRL1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL4 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCVCTRL5 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends power_header
