burst bench
.include spice/tx_core.spice
.include spice/lorimp_tx.spice

* burst length
* Enable falls in the middle of the low half after the last rising CLK edge. The
* run ends 20 ns later, once the switch gates are back at VDD and before the next
* rising CLK edge, which drains the floating rails and belongs to standby.
.param pulses=32
.param en_fall={(25 + 100*pulses)*1n}
.param stop={en_fall + 20n}
.csparam pulses={pulses}
.csparam en_fall={en_fall}
.csparam stop={stop}

* supply and clock
VDD vdd 0 {vdd}
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* alternating data from 1, changed in the middle of the low clock half
Vdata datasource 0 PULSE(0 {vdd} 25n 100p 100p 99.9n 200n)
Rdata datasource data 1k

* enable rises 20 ns before the first rising CLK edge at 50 ns
Ven ensource 0 PWL(0 0 30n 0 30.1n {vdd} {en_fall} {vdd} {en_fall + 0.1n} 0)
Ren ensource en 1k

* middle of the band at tt (235 ps)
Vvctrl vctrlsource 0 0.69
Rvctrl vctrlsource vctrl 10k

* transmitter into the antenna load and pad
Xtx vdd 0 clk en data vctrl out lorimp_tx
Rload out 0 50
Cpad out 0 150f

* start from empty rails, so the header charges them from zero
.ic v(xtx.vddv)=0 v(xtx.vddp)=0 v(xtx.vddn)=0

* No pulse shape is measured here, so 50 ps is enough for the supply charge.
.options trtol=1 reltol=1e-4
.tran 1p {stop} 0 50p
.control
set num_threads=1
save i(vdd) v(vdd) v(xtx.vddv) v(xtx.vddp) v(xtx.vddn) v(xtx.xheader.gate)
run
let supply = v(vdd)[0]
let failed = 0

* rails before enable
let rail_v = 1
let rail_p = 1
let rail_n = 1
meas tran rail_v max v(xtx.vddv) from=0 to=29n
meas tran rail_p max v(xtx.vddp) from=0 to=29n
meas tran rail_n max v(xtx.vddn) from=0 to=29n
let rails_start_mv = max(max(rail_v, rail_p), rail_n) * 1e3
if rails_start_mv >= 50
  echo "Error: the rails did not start below 50 mV"
  let failed = 1
end

* supply charge of the whole enable cycle
let burst_charge = 1
let tail_current = 1
let gate_end = -1
let tail_start = stop - 10n
meas tran burst_charge integ i(vdd) from=29n to=$&stop
meas tran tail_current avg i(vdd) from=$&tail_start to=$&stop
meas tran gate_end find v(xtx.xheader.gate) at=$&stop
if burst_charge >= 0
  echo "Error: burst charge measure failed"
  let failed = 1
end

* The header is off once its gates are within 1 mV of VDD. The tail current is not
* the check, because leakage at ff drains the floating rails through the switches'
* junction and overlap capacitance long after the gates have charged.
if gate_end < supply - 1m
  echo "Error: the header still conducts at the end of the run"
  let failed = 1
end
if abs(tail_current) >= 0.5
  echo "Error: tail current measure failed"
  let failed = 1
end

* Two settled periods of both polarities end where the last pulse's period starts,
* so bursts under four pulses have none and print no settled figure.
let settled_charge = 1
if pulses >= 4
  let settled_start = en_fall - 300n
  let settled_end = en_fall - 100n
  meas tran settled_charge integ i(vdd) from=$&settled_start to=$&settled_end
  if settled_charge >= 0
    echo "Error: settled charge measure failed"
    let failed = 1
  end
end

if failed = 0
  let burst_energy_pj = -burst_charge * supply * 1e12
  let energy_per_pulse_pj = burst_energy_pj / pulses
  let tail_current_ua = abs(tail_current) * 1e6
  let gate_below_vdd_mv = (supply - gate_end) * 1e3
  let burst_pulses = pulses
  print burst_pulses
  print rails_start_mv
  print tail_current_ua
  print gate_below_vdd_mv
  print burst_energy_pj
  print energy_per_pulse_pj
  if pulses >= 4
    let settled_pulse_pj = -settled_charge * supply * 1e12 / 2
    let energy_ratio = energy_per_pulse_pj / settled_pulse_pj
    let cycle_overhead_pj = burst_energy_pj - pulses * settled_pulse_pj
    print settled_pulse_pj
    print energy_ratio
    print cycle_overhead_pj
  end
else
  print rails_start_mv burst_charge settled_charge tail_current gate_end
end
.endc
.end
