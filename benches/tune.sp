tune bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* enable held high
Ven ensource 0 {vdd}
Ren ensource en 1k

* data and control, driven by the script's sources
Rdata datasource data 1k
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* The default trtol of 7 lets a 50 ps maximum step skip across the monocycle,
* so tighten the truncation error control to resolve the pulse.
.options trtol=1 reltol=1e-4
.end
