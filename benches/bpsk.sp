bpsk bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* pattern 1 0 0 1 1 1 0 1, then 0 1 0 after enable falls, changed at falling edges
Vdata datasource 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0)
Rdata datasource data 1k

* enable falls between pulses with the clock running
Ven ensource 0 PWL(0 {vdd} 800n {vdd} 800.1n 0)
Ren ensource en 1k

* mid-range control
Vvctrl vctrlsource 0 {vdd/2}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

.tran 1p 1100n 0 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(data) v(en)
run
wrdata bpsk.txt v(out) v(clk) v(data) v(en)
.endc
.end
