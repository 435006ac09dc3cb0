* pulse shaper
.subckt pulse_shaper DRVP DRVN OUT VSS

* coupling caps, about 0.1 pF each and equal so both polarities see one load
* 7 um square shortens the pulse at the bottom of VCTRL at ss by about 10 ps
* against 8 um, for a little less amplitude
XCP DRVP OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN DRVN OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* shunt inductor
* The inductor is not a kit device, so it is modelled as 33 nH with 82.9 ohm in series (Q = 10 at 4 GHz).
* Use the top of the 22 to 33 nH range, because the tail after a 200 ps pulse grows as the inductance falls.
LSH OUT loss 33n
RSH loss VSS 82.9

.ends pulse_shaper
