core bench: DRVP and DRVN windows of the transmit core alone
.include spice/tx_core.spice

* every core rail straight from the supply
VDD vdd 0 {vdd}

* clock through 50 ohm, 200 ps edges, 10 MHz, rising at 50, 150, 250 and 350 ns
Vclk clksource 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clksource clk 50

* data alternating, changed in the middle of the low half: 1 at 50 and 250 ns, 0 at 150 and 350 ns
Vdata datasource 0 PULSE(0 {vdd} 25n 100p 100p 99.9n 200n)
Rdata datasource data 1k
Ven ensource 0 {vdd}
Ren ensource en 1k

* mid-range control
Vvctrl vctrlsource 0 {vdd/2}
Rvctrl vctrlsource vctrl 10k

Xcore clk data en vctrl drvp drvn vdd vdd vdd 0 tx_core

* each driver into about 0.13 pF and 50 ohm
Cp drvp outp 0.13p
Rp outp 0 50
Cn drvn outn 0.13p
Rn outn 0 50

.options trtol=1 reltol=1e-4
.tran 1p 400n 0 10p
.control
set num_threads=1
save v(drvp) v(drvn) v(vdd)
run
let half = v(vdd)[0] / 2
* the second pulse of each polarity, DRVP at 250 ns and DRVN at 350 ns
meas tran p_open when v(drvp)=$&half rise=1 td=240n
meas tran p_close when v(drvp)=$&half fall=1 td=240n
meas tran n_open when v(drvn)=$&half fall=1 td=340n
meas tran n_close when v(drvn)=$&half rise=1 td=340n
if p_open > 240e-9 and p_close > p_open and n_open > 340e-9 and n_close > n_open
  let window_p_ps = (p_close - p_open) * 1e12
  let window_n_ps = (n_close - n_open) * 1e12
  let window_difference_ps = abs(window_p_ps - window_n_ps)
  print window_p_ps window_n_ps window_difference_ps
else
  echo "Error: a DRVP or DRVN window was not found"
end
.endc
.end
