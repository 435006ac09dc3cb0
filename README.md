# lorimp

lorimp is a carrier-less impulse-radio UWB transmit core for SKY130. Each rising edge of a 10 MHz clock fires one Gaussian-like monocycle into a 50 ohm antenna. DATA sets its polarity (BPSK), and the analog voltage VCTRL tunes its duration over 210 to 260 ps, which puts its spectrum in the 3.1 to 5 GHz band. Between pulses every node is static, so the core draws only leakage, and a pfet_01v8 header cuts even that when EN is low. The supply range is 1.62 to 1.98 V over -40 to 85 C.

```
          VDD ──[power_header]── VDDV, VDDP, VDDN (gated rails, MIM decoupling each)
                     EN
CLK ─[clock_receiver]─┬─ CKT ─[delay_cell, CTRL = VCTRL]─ AT ─┐
                      └─ CKR ─[delay_cell, CTRL = VSS  ]─ AR ─┴─[impulse_former]─ P
P ─[bpsk_modulator]─┬─ P-bar, steered when DATA = 0 ─ INN ─[output_driver on VDDN]─ DRVN ─┐
   DATA, EN         └─ P,     steered when DATA = 1 ─ INP ─[output_driver on VDDP]─ DRVP ─┤
                                  [pulse_shaper] C_P, C_N ─ OUT, 33 nH shunt (Q 10) to VSS ┘
```

The two delay cells are identical. The tunable one loads its rising output edge with an NMOS capacitor switched by VCTRL, so the impulse former's NOR output P is high for a width W that grows with VCTRL. The modulator steers P into the P branch or its complement into the N branch and clamps the idle branch at its rest level, so a DATA change moves no node that reaches OUT. The series MIM caps differentiate the driver pulse into the 50 ohm load.

## Results

Figures from the schematic (transistors with junction areas and estimated wire loads), at the typical corner (tt, 1.80 V, 27 C) unless stated.

RESULTS_TABLE

Every row that is not met at every corner stands in `signoff/pending` with its best figure and reason.

## Set-up and use

You need the SKY130 PDK in `$PDK_ROOT` (`sky130A`), ngspice and `signoff`, the project's sign-off tool, which judges every row of the specification over the corners. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make pulse     # installs the Python packages, simulates the typical pulse, prints its figures, writes doc/monocycle.png
make test      # installs the Python packages, runs the unit tests, then signoff run on every configuration in signoff/
```

`make tune CORNER=ss_cold` (likewise bpsk, energy, wake, standby, jitter) runs one row bench at one corner through `signoff sim`. `make design CORNER=tt` runs the block design benches in `benches/design/`, and `make tables` builds the device, gm/ID and inverter tables that `lorimp/sizing.py` sizes from.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | pulse clock, 10 MHz nominal, one pulse per rising edge |
| EN | input | high turns the header on and opens the steering; change it at least 5 ns away from a rising CLK edge and raise it at least 20 ns before the first pulse edge |
| DATA | input | 1 gives a positive-first monocycle; change it near the falling CLK edge |
| VCTRL | analog input | 0 to VDD, high impedance; higher is longer |
| OUT | RF output | monocycle into 50 ohm, DC-grounded by the shunt inductor |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, `tx_core.spice` (the core to be drawn) and `lorimp_tx.spice` (the IP) |
| benches/ | row benches and, in `design/`, the block design benches |
| lorimp/ | pulse measurements, sizing tables, bench scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | measurement tests, their trace cases and the planted faults |
| doc/ | design review, design notes and plots |
