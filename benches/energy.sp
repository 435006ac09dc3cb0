energy bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* alternating data, changed in the middle of the low clock half
Vdata datasource 0 PULSE(0 {vdd} 25n 100p 100p 99.9n 200n)
Rdata datasource data 1k
Ven ensource 0 {vdd}
Ren ensource en 1k

* longest pulse
Vvctrl vctrlsource 0 {vdd}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

.options trtol=1 reltol=1e-4
.tran 1p 700n 0 50p
.control
set num_threads=1
save i(vdd) v(vdd)
run
meas tran charge integ i(vdd) from=300n to=700n
let energy_pj = abs(charge) * v(vdd)[0] / 4 * 1e12
print energy_pj
.endc
.end
