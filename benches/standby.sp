standby bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply, clock and data running, enable low
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50
Vdata datasource 0 PULSE(0 {vdd} 25n 100p 100p 99.9n 200n)
Rdata datasource data 1k
Ven ensource 0 0
Ren ensource en 1k
Vvctrl vctrlsource 0 {vdd/2}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

.options trtol=1 reltol=1e-4

* average over whole clock periods after the rails have settled
.tran 1p 2000n 0 1n
.control
set num_threads=1
save i(vdd)
run
meas tran supply avg i(vdd) from=1000n to=2000n
let current_ua = abs(supply) * 1e6
print current_ua
.endc
.end
