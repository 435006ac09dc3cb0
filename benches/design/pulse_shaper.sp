pulse shaper bench
.include spice/output_driver.spice
.include spice/pulse_shaper.spice

* Pulse schedule. At tt the source widths give a 50% width of about 200 ps at both driver inputs.
.param wp200=280p wn200=230p edge=20p
.param tp=2n tn=7n

* supplies
VDDV vddv 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}

* P branch stand-in input, rests low
VSP srcp 0 PWL(0 0 {tp} 0 {tp+edge} {vdd} {tp+wp200} {vdd} {tp+wp200+edge} 0)
RSP srcp ap 50
XPN1 bp ap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP1 bp ap vddv vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 cp bp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 cp bp vddv vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN3 cp vddv inp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP3 cp 0 inp vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N branch stand-in input, rests high
VSN srcn 0 PWL(0 {vdd} {tn} {vdd} {tn+edge} 0 {tn+wn200} 0 {tn+wn200+edge} {vdd})
RSN srcn an 50
XNN1 bn an 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP1 bn an vddv vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 cn bn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 cn bn vddv vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN3 cn vddv inn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP3 cn 0 inn vddv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers, shaper and antenna load
XDP inp drvp vddp 0 output_driver
XDN inn drvn vddn 0 output_driver
XS drvp drvn out 0 pulse_shaper
RL out 0 50
CL out 0 150f

.save v(inp) v(inn) v(out) v(vddp)
.tran 1p 12n 0 2p

.control
set num_threads=1
run

* input widths at the drivers
let vsup = v(vddp)[10]
let v50 = 0.5*vsup
meas tran w_p trig v(inp) val=$&v50 rise=1 td=1.9n targ v(inp) val=$&v50 fall=1 td=1.9n
meas tran w_n trig v(inn) val=$&v50 fall=1 td=6.9n targ v(inn) val=$&v50 rise=1 td=6.9n
let win_p_ps = w_p*1e12
let win_n_ps = w_n*1e12
print win_p_ps win_n_ps

* lobes of the P pulse: positive, negative, then whatever follows the second zero crossing
let out = v(out)
let mag = abs(out)
let t0 = 1.9e-9
let t1 = 6.5e-9
let window = (time gt t0)*(time lt t1)
meas tran hi_p max v(out) from=$&t0 to=$&t1
meas tran lo_p min v(out) from=$&t0 to=$&t1
let t_second = vecmin(time + (1 - (out lt 0.99*lo_p)*window))
let t_cross = vecmin(time + (1 - (out gt 0)*(time gt t_second)*window))
let tail_p = vecmax(mag*(time gt t_cross)*window)
let peak_p = (abs(hi_p) + abs(lo_p) + abs(abs(hi_p) - abs(lo_p)))/2
let third_lobe_p_pct = 100*tail_p/peak_p

* lobes of the N pulse: negative, positive, then the rest
let t0 = 6.9e-9
let t1 = 11.5e-9
let window = (time gt t0)*(time lt t1)
meas tran hi_n max v(out) from=$&t0 to=$&t1
meas tran lo_n min v(out) from=$&t0 to=$&t1
let t_second = vecmin(time + (1 - (out gt 0.99*hi_n)*window))
let t_cross = vecmin(time + (1 - (out lt 0)*(time gt t_second)*window))
let tail_n = vecmax(mag*(time gt t_cross)*window)
let peak_n = (abs(hi_n) + abs(lo_n) + abs(abs(hi_n) - abs(lo_n)))/2
let third_lobe_n_pct = 100*tail_n/peak_n

print third_lobe_p_pct third_lobe_n_pct
let third_lobe_pct = (third_lobe_p_pct + third_lobe_n_pct + abs(third_lobe_p_pct - third_lobe_n_pct))/2
print third_lobe_pct
.endc
.end
