wake bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock, first rising edge 20 ns after enable
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 25n 200p 200p 49.8n 100n)
Rclk clksource clk 50
Ven ensource 0 PWL(0 0 5n 0 5.1n {vdd})
Ren ensource en 1k
Vdata datasource 0 {vdd}
Rdata datasource data 1k
Vvctrl vctrlsource 0 {vdd/2}
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* start from discharged rails, so the header charges them from zero
.ic v(xtx.vddv)=0 v(xtx.vddp)=0 v(xtx.vddn)=0

.tran 1p 430n 0 50p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn)
run
meas tran rail_v max v(xtx.vddv) from=0 to=5n
meas tran rail_p max v(xtx.vddp) from=0 to=5n
meas tran rail_n max v(xtx.vddn) from=0 to=5n
let rails_start_mv = max(max(rail_v, rail_p), rail_n) * 1e3
print rails_start_mv
wrdata wake.txt v(out)
.endc
.end
