* power header
.subckt power_header VDD EN VCTRL VDDV VDDP VDDN VSS

* Enable inverters
* The soft-start switches turn on at once and ramp the empty rails over a few
* nanoseconds, so with CLK low every driver node follows its own rail and its
* clamp holds.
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
* Each switch and capacitor array is one instance of its 20 um fingers or 30 um
* squares, with m to multiply it and mult to scale the threshold mismatch as for
* that many parallel parts, as the kit's symbols write them.
* 700 um in 20 um fingers holds VDDP within 2.4% during a pulse at tt (2.8% at ss_hot)
XHVDDP VDDP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=35 mult=35
* 700 um, sized like the VDDP switch
XHVDDN VDDN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=35 mult=35
* 280 um holds VDDV within 2% at a clock edge on the extracted core at tt
XHVDDV VDDV GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=14 mult=14

* Decoupling
* 25 pF on VDD ahead of the switches holds one pulse's 1.25 pC to 2.7% of 1.8 V
* before the supply lead responds. The rails behind the switches carry no MIM,
* because every wake would charge it from empty.
XCVDD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
* 9 pF on VCTRL, next to the core, holds the kickback of every tuned switch under
* 5 mV through 10 kohm (7.6 mV with 5.4 pF, delay_cell bench at tt)
XCVCTRL VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 mult=5

.ends power_header
