burst bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* alternating data from 1, changed in the middle of the low clock half
Vdata datasource 0 PULSE(0 {vdd} 25n 100p 100p 99.9n 200n)
Rdata datasource data 1k

* Enable rises 20 ns before the first rising CLK edge at 50 ns and falls in the
* middle of the low half after the 32nd pulse at 3150 ns.
Ven ensource 0 PWL(0 0 30n 0 30.1n {vdd} 3225n {vdd} 3225.1n 0)
Ren ensource en 1k

* middle of the band at tt (235 ps)
Vvctrl vctrlsource 0 0.69
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* start from discharged rails, so the header charges them from zero
.ic v(xtx.vddv)=0 v(xtx.vddp)=0 v(xtx.vddn)=0

* No pulse shape is measured here, so 50 ps is enough for the supply charge.
.options trtol=1 reltol=1e-4
.tran 1p 3250n 0 50p
.control
set num_threads=1
save i(vdd) v(vdd) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn)
run
let supply = v(vdd)[0]

* rails before enable
let rail_v = 1
let rail_p = 1
let rail_n = 1
meas tran rail_v max v(xtx.vddv) from=0 to=29n
meas tran rail_p max v(xtx.vddp) from=0 to=29n
meas tran rail_n max v(xtx.vddn) from=0 to=29n
let rails_start_mv = max(max(rail_v, rail_p), rail_n) * 1e3

* supply charge of the burst, the wake and two settled periods of both polarities
let burst_charge = 1
let wake_charge = 1
let settled_charge = 1
let tail_current = 1
meas tran burst_charge integ i(vdd) from=29n to=3245n
meas tran wake_charge integ i(vdd) from=29n to=49n
meas tran settled_charge integ i(vdd) from=2925n to=3125n
meas tran tail_current avg i(vdd) from=3235n to=3245n

* The figures are left out when a measure failed, when the rails did not start
* empty, or when the header still conducts 10 ns after enable falls.
if rails_start_mv < 50 and burst_charge < 0 and wake_charge < 0 and settled_charge < 0 and abs(tail_current) < 1e-6
  let burst_energy_pj = -burst_charge * supply * 1e12
  let energy_per_pulse_pj = burst_energy_pj / 32
  let wake_energy_pj = -wake_charge * supply * 1e12
  let settled_pulse_pj = -settled_charge * supply * 1e12 / 2
  let tail_current_ua = abs(tail_current) * 1e6
  print rails_start_mv
  print burst_energy_pj
  print energy_per_pulse_pj
  print wake_energy_pj
  print settled_pulse_pj
  print tail_current_ua
else
  echo "Error: burst measures failed or the rails did not start below 50 mV"
  print rails_start_mv burst_charge wake_charge settled_charge tail_current
end
.endc
.end
