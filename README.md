# lorimp

lorimp is a carrier-less impulse-radio UWB transmit core for SKY130. Each rising edge of a 10 MHz clock fires one Gaussian-like monocycle into a 50 ohm antenna. DATA sets its polarity (BPSK), and the analog voltage VCTRL tunes its duration, which is meant to cover 210 to 260 ps and put the spectrum in the 3.1 to 5 GHz band. Between pulses every node is static, so the core draws only leakage, and a pfet_01v8 header cuts even that when EN is low. The supply range is 1.62 to 1.98 V over -40 to 85 C.

```
  VDD (MIM decoupling) ──[power_header: soft start, then main switches]── VDDV, VDDP, VDDN
                     EN
CLK ─[clock_receiver]─┬─ CKT ─[delay_cell CTRL=VCTRL]─ AT ─[taper]─[inv]─ Y (late edge, rises)
                      └─ CKR ─[delay_cell CTRL=VSS  ]─ AR ─[taper]─────── X (early edge, falls)

X, Y ─[bpsk_modulator]─┬─ XP, YP: X and Y when DATA=1 and EN=1, else both clamped high
        DATA, EN       └─ XN, YN: X-bar and Y-bar when DATA=0 and EN=1, else both clamped low

XP, YP ─[output_driver_p: tuned stage, replica, clamped buffer, tuned stage, NOR ]─ DRVP (rests low)  ─┐
XN, YN ─[output_driver_n: tuned stage, replica, clamped buffer, tuned stage, NAND]─ DRVN (rests high) ─┤
                                     [pulse_shaper] C_P, C_N ─ OUT, 33 nH shunt (Q 10) to VSS ┘
```

On the rising CLK edge X falls and Y rises. The tunable delay cell loads its rising edge with an NMOS capacitor switched by VCTRL, so the gap between the two edges grows with VCTRL. Each delay cell drives a small inverter and a fan-out-2 taper, so every untuned edge of the pulse path is sharp and the window at VCTRL = 0 scales with the corner as an inverter chain does. The modulator steers both edges into one driver and clamps the other driver's inputs at their rest levels. The output gate forms the pulse from the two edges: DRVP = NOR is high, or DRVN = NAND is low, for the window between them. No narrow pulse travels before the output gate.

Each driver path passes two VCTRL-tuned stages of the delay cell's kind, one on a rising and one on a falling edge, so the tuned delay cancels in the window and only the slope of the last edge grows with VCTRL. The first tuned stage is the same in all four paths and drives a replica gate, and each second tuned stage is sized for the gate input it drives, so all four gate inputs slew alike. The buffer between the two tuned stages is a NOR (P) or NAND (N) gate on the driver's own rail, and a select that is low whenever EN is low or VDDV is down holds the driver at rest through it. Each device of the output gates is sized for its own job. The opening device sits at DRV and the late input's device at the rail, and the device that only holds DRV at rest is small. The NOR opens with pfets and the NAND with nfets, so the two gates eat their windows differently at cold and at hot, and the replica stages carry part of the opposite drift. The series MIM caps differentiate the driver pulse into the 50 ohm load.

The decoupling sits on VDD ahead of the header, so a wake charges only the core's own capacitance. Small soft-start switches fill the empty rails over a few nanoseconds, and the main switches, sized so that their on-resistance alone holds each rail within 3% during a pulse, follow at a rate set by a poly resistor, so no rail rises faster than 1 V/ns. A small replica of the switches then finishes pulling their gate down.

The drawn core (receiver, delay cells, impulse former, modulator and both drivers) is 137 by 65 um. The shaper, the header and the decoupling stay outside it.

![Core layout](doc/core_layout.png)

## Results

The table gives the typical corner (tt, 1.80 V, 27 C) and the worst of the five corners of the limits file. Every figure comes from one clean-clone run of `.ci/run` on 8 cores (24.2 minutes), that is `signoff run signoff/lorimp.toml` and, for the window difference of the core alone, `signoff run signoff/tx_core.toml`, on the circuit described here. Transistor rows run on the extracted core (C only, from the drawn layout, with its parallel fingers merged by `make netlist`) with the header and the shaper as schematics, and the model rows on the model of the next section. Every bench holds VDD and VSS at the IP's pins against the ground of the OUT load; inductance in series with both VDD and VSS moves the two polarities apart and can take their peak-to-peak difference past 10%. The mismatch rows run ten fixed-seed samples a corner at the VCTRL settings of `lorimp/band_settings.toml`, and the model runs at the same settings. `doc/datasheet.rst` has the same table with the conditions of each row.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Bit errors in the BPSK pattern: a wake from empty rails with EN raised while CLK is low, DATA changed in both clock halves, 1 us of clock after EN falls | 0 | 0 | 0 at every corner | met |
| Shortest duration that VCTRL reaches | at most 210 ps | 158.1 ps | 201.4 ps (ss_hot) | met |
| Longest duration that VCTRL reaches | at least 260 ps | 397.7 ps | 308.0 ps (ff_cold) | met |
| Peak-to-peak over the band | at least 100 mV | 295.2 mV | 217.6 mV (ss_hot) | met |
| Polarity match over the band | at most 10% | 3.7% | 6.6% (ff_hot) | met |
| Polarity match with mismatch | at most 10% | 3.3 to 4.0% | 14.6% (ss_hot, sample 9) | pending: 3 of 50 samples, at ss_cold and ss_hot |
| Energy per pulse at 10 MHz, VCTRL = VDD | at most 12 pJ | 8.74 pJ | tt only | met |
| Energy per pulse against the 8 pJ design budget (project row) | at most 8 pJ | 8.74 pJ | tt only | pending |
| First pulse after EN, duration error | at most 10% | 0.49% | 1.65% (ss_cold) | met |
| First pulse after EN, amplitude error | at most 10% | 0.04% | 0.15% (ss_cold) | met |
| Fastest rail rise at a wake (project row) | at most 1 V/ns | 0.46 V/ns | 0.65 V/ns (ff_hot) | met |
| Standby current with the clock running | at most 1 uA | | 0.156 uA (ff_hot only) | met |
| Spectral lines under the continuum, PRBS-15 BPSK, with mismatch (model) | at least 10 dB | 13.9 dB | 5.4 dB (ss_cold) | pending at ss_cold, ss_hot and ff_hot |
| Model duration against transistors | at most 8% | 0.49% | 0.73% (ss_hot) | met |
| Model polarity imbalance at typical (project row) | at most 10% | 4.1% | tt only | met |
| Lowest spectral peak of the band pulses | at least 3.1 GHz | 2.90 GHz | 2.65 GHz (ff_cold) | pending at tt and ff |
| Highest spectral peak of the band pulses | at most 5 GHz | 4.05 GHz | 4.26 GHz (ss_hot) | met |
| Miss of the VCTRL settings for 210, 235 and 260 ps | at most 2 ps | 0.49 ps | 0.71 ps (ss_hot) | met |
| Width difference between the polarities | at most 1.5 ps | 4.45 ps | 12.03 ps (ss_hot) | pending |
| Skew between the polarities | at most 1.5 ps | 10.58 ps | 46.28 ps (ff_cold) | pending |
| Width difference and skew with mismatch | at most 1.5 ps | 1.9 to 14.2 ps and 6.4 to 18.4 ps | 29.8 ps (ss_hot) and 50.5 ps (ff_cold) | pending |
| Edge jitter, estimate from .noise of each stage alone (stretch) | below 2 ps | 0.44 ps | 0.69 ps (ss_hot) | met, on the schematic |
| Spectral lines, stretch (model) | at least 20 dB | 13.9 dB | 5.4 dB (ss_cold) | missed, gates nothing |
| Window difference of DRVP and DRVN, core alone (`signoff/tx_core.toml`) | at most 1.5 ps | 3.8 ps | 12.8 ps (ss_hot) | pending |

The drawn core is DRC-clean in KLayout's and Magic's rules and matches its schematic in Magic and netgen (`signoff run signoff/tx_core.toml`). The rows for spectral peak, band reach, width difference, skew, the energy budget, the rail rise at a wake and the model's imbalance at typical are the project's own.

At tt a 235 ps monocycle of each polarity comes out as below (`make pulse`, the extracted core at VCTRL = 0.71 V: 236.4 and 233.1 ps, 298.7 and 309.6 mV, spectral peaks of 3.28 and 3.45 GHz).

![Monocycle at tt](doc/monocycle.png)

The circuit meets every transistor row of the specification at every corner, with the band reached at every corner, except the polarity match of three of the fifty mismatch samples at ss (up to 14.6%), whose N pulse runs 10 to 20 ps shorter than the P pulse at the 210 ps setting. The model puts the spectral lines 13.9 dB under the continuum at tt and 15.4 dB at ff_cold, and only 5.4 to 7.8 dB at ss_cold, ss_hot and ff_hot. Of the project's own rows, the spectral peak of the 260 ps pulse, width difference, skew and the 8 pJ energy budget are missed. Each row that is not met at every corner stands in `signoff/pending` with its figure, and `doc/design_notes.rst` gives the cause and the attempts made.

## Model

`lorimp/model.py` describes each polarity as the monocycle y(t) = -2a²A(t - t0)exp(-a²(t - t0)²), whose duration is 3.91/a. The model bench (`python3 -m lorimp.benches.model`) takes each driver's DRV waveform from a transient of the extracted core, at the three band settings and in ten fixed-seed mismatch samples at the middle one, passes it through the shaper's transfer function from an AC run of the shaper, and fits a, A and t0 to the duration, peak-to-peak and outer 10% crossings of the result. It adds the jitter estimate, sums a PRBS-15 BPSK train at 10 MHz exactly at every 10 MHz line from 3.1 to 5 GHz and at eight continuum frequencies beside each, and reports the worst line margin in 1 MHz. It also simulates the transistor pulse at the same VCTRL and reports the difference in duration. The burst bench (`make burst`) integrates the supply current of a burst from empty rails over the whole EN cycle, and `signoff run` leaves it out because no row uses it. At tt and the 235 ps setting a 32-pulse burst costs 8.79 pJ a pulse, 1.05 times the settled 8.40 pJ, and a single pulse 21.1 pJ (extracted core, `python3 -m lorimp.burst`).

## Set-up and use

You need the SKY130 PDK in `$PDK_ROOT` (`sky130A`), ngspice, Magic, netgen and KLayout, and `signoff`, the project's sign-off tool. It judges every row of the specification over the corners, runs DRC and LVS on the drawn core and simulates the extracted core. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make pulse     # installs the Python packages, draws and extracts the core, simulates the typical pulse, writes doc/monocycle.png
make test      # installs the Python packages, runs the unit tests, then signoff run on every configuration in signoff/
```

`make tune CORNER=ss_cold` (likewise bpsk, energy, wake, standby, jitter, model, burst and edges) runs one bench at one corner through `signoff sim`. `make edges` prints the 10-90% edges and half-swing times of the pulse path, both windows, the DRV swings and edges, the precursor ahead of each pulse and OUT's excursion on the falling CLK edge at VCTRL = 0 and VDD, and it fails where a DRV pulse does not reach 90% of its rail, and `python3 -m lorimp.burst --extracted build/extracted/tx_core.spice` gives the energy per pulse against burst length. `make band` renews the VCTRL settings of 210, 235 and 260 ps that the mismatch samples and the model use, and `make plots` remakes the plots of `doc/datasheet.rst` from the extracted core and the model (about 25 minutes). `make design CORNER=tt` runs the block design benches in `benches/design/` on the schematic, `make crossings` runs them at the crossings of the ranges and writes `doc/crossings.rst`, and `make tables` builds the device, gm/ID, inverter and capacitance tables that `lorimp/sizing.py` sizes from. `make layout` writes the core's GDS into `build/layout/`, and `make layout-png` redraws `doc/core_layout.png`. `make netlist` extracts the drawn core with Magic (`signoff extract`) into `build/extracted/tx_core.spice` and writes `build/extracted/tx_core_merged.spice`, the same netlist with each set of parallel identical fingers as one device with `m` and `mult` (`lorimp/merge.py`), which every signoff row simulates. `make supply` gives the duration's supply sensitivity at tt, and `make kit-library` runs the energy bench on the schematic through the PDK's own `sky130.lib.spice`, which a user of that library would simulate with.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | pulse clock, 10 MHz nominal, one pulse per rising edge |
| EN | input | high turns the header on and opens the steering; change it at least 5 ns away from either CLK edge, raise it at least 20 ns before the first pulse edge, and raise it while CLK is low for a wake with no lobe on OUT |
| DATA | input | 1 gives a positive-first monocycle; change it at least 5 ns away from either CLK edge |
| VCTRL | analog input | 0 to VDD, high impedance; higher is longer |
| OUT | RF output | monocycle into 50 ohm, DC-grounded by the shunt inductor |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, `tx_core.spice` (the drawn core) and `lorimp_tx.spice` (the IP) |
| layout/ | `core.py`, the gdstk script that draws the core, and `png.py`, which pictures it |
| benches/ | row benches, the core bench and, in `design/`, the block design benches |
| lorimp/ | pulse measurements, the model, sizing tables, bench scripts, crossing runs, plot scripts and the merge of the extracted fingers |
| signoff/ | the locked limits, the configurations and the pending list |
| tests/ | measurement and bench tests, their trace cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs and plots |
