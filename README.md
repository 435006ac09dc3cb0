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

The table comes from `signoff run signoff/lorimp.toml` on the schematic (transistors with junction areas and estimated wire loads) at the five corners of the limits file, with ten fixed-seed mismatch samples a corner on the polarity row. The tt column is the typical corner (1.80 V, 27 C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Bit errors in the BPSK pattern, EN falling with the clock running | 0 | 0 | 0 at every corner | met |
| Shortest duration that VCTRL reaches | at most 210 ps | 194 ps | 347 ps (ss_cold) | pending at ss |
| Longest duration that VCTRL reaches | at least 260 ps | 361 ps | 278 ps (ff_hot) | met |
| Peak-to-peak over the 210 to 260 ps band | at least 100 mV | 245 mV | 68 mV (ss_cold) | pending at ss_cold |
| Polarity match over the band | at most 10% | 7.9% | 122% (ss_cold) | pending at ss |
| Polarity match with mismatch | at most 10% | 42% (worst sample) | 139% (ss_cold) | pending |
| Energy per pulse at 10 MHz | at most 12 pJ | 3.4 pJ | tt only | met |
| First pulse after EN, duration error | at most 10% | 0.006% | 4.2% (ss_cold) | met |
| First pulse after EN, amplitude error | at most 10% | 0.02% | 3.4% (ss_hot) | met |
| Standby current with the clock running | at most 1 uA | | 0.022 uA (ff_hot only) | met |
| Lowest spectral peak in the band | at least 3.1 GHz | 3.01 GHz | 2.3 GHz (ss_cold) | pending |
| Highest spectral peak in the band | at most 5 GHz | 4.13 GHz | 4.2 GHz (ss_cold) | met |
| Miss of the VCTRL search for 210, 235 and 260 ps | at most 2 ps | 0.9 ps | 77 ps (ss_cold) | pending at ss |
| Line margin (model) | at least 10 dB | | | model not built |
| Model duration against transistors | at most 8% | | | model not built |
| Edge jitter, estimate from .noise (stretch) | below 2 ps | 12.9 ps | 43.6 ps (ss_hot) | unmet, upper estimate |

The last two rows of the project's own (spectral peak and band search) guard the spectrum and the tuning band. At tt a 235 ps monocycle of each polarity comes out as below (`make pulse`, a plain ngspice run of the schematic at VCTRL = 0.52 V: 230 and 244 ps, 334 and 341 mV, spectral peaks of 3.62 and 3.47 GHz).

![Monocycle at tt](doc/monocycle.png)

At tt and ff the circuit meets every transistor row but the lowest spectral peak, and at tt the polarity match with mismatch. At ss it misses the tuning rows, because a pulse must be about twice as long there to cross the steering path. `doc/design_review.rst` (case S4) and `doc/design_notes.rst` explain why and what the way out is. Every row that is not met at every corner stands in `signoff/pending` with its best figure and reason.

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
| VCTRL | analog input | 0 to VDD, high impedance; higher is longer. At tt no pulse comes out below about 0.45 V (design review S4) |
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
