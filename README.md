# lorimp

lorimp is a carrier-less impulse-radio UWB transmit core for SKY130. Each rising edge of a 10 MHz clock fires one Gaussian-like monocycle into a 50 ohm antenna. DATA sets its polarity (BPSK), and the analog voltage VCTRL tunes its duration, which is meant to cover 210 to 260 ps and put the spectrum in the 3.1 to 5 GHz band. Between pulses every node is static, so the core draws only leakage, and a pfet_01v8 header cuts even that when EN is low. The supply range is 1.62 to 1.98 V over -40 to 85 C.

```
          VDD ──[power_header]── VDDV, VDDP, VDDN (gated rails, MIM decoupling each, VCTRL decoupling)
                     EN
CLK ─[clock_receiver]─┬─ CKT ─[delay_cell CTRL=VCTRL]─ AT ─[inv]─[inv]─ Y (late edge, rises)
                      └─ CKR ─[delay_cell CTRL=VSS  ]─ AR ─[inv]─────── X (early edge, falls)

X, Y ─[bpsk_modulator]─┬─ XP, YP: X and Y when DATA=1 and EN=1, else both clamped high
        DATA, EN       └─ XN, YN: X-bar and Y-bar when DATA=0 and EN=1, else both clamped low

XP, YP ─[output_driver_p: tuned stage, NOR replica, buffers, tuned stage, NOR ]─ DRVP (rests low)  ─┐
XN, YN ─[output_driver_n: tuned stage, NAND replica, buffers, tuned stage, NAND]─ DRVN (rests high) ─┤
                                     [pulse_shaper] C_P, C_N ─ OUT, 33 nH shunt (Q 10) to VSS ┘
```

On the rising CLK edge X falls and Y rises. The tunable delay cell loads its rising edge with an NMOS capacitor switched by VCTRL, so the gap between the two edges grows with VCTRL. The modulator steers both edges into one driver and clamps the other driver's inputs at their rest levels. The output gate forms the pulse from the two edges: DRVP = NOR is high, or DRVN = NAND is low, for the window between them. No narrow pulse travels before the output gate, so every VCTRL setting gives a pulse at every corner.

Each driver path passes two VCTRL-tuned stages of the delay cell's kind, one on a rising and one on a falling edge, so the tuned delay cancels in the window and only the slope of the last edge grows with VCTRL. The two tuned stages are equal, and the first drives a replica of the output gate, so the cancellation holds over the whole VCTRL range. The series MIM caps differentiate the driver pulse into the 50 ohm load.

The drawn core (receiver, delay cells, impulse former, modulator and both drivers) is 116 by 65 um. The shaper, the header and the decoupling stay outside it.

![Core layout](doc/core_layout.png)

## Results

RESULTS_TABLE

## Set-up and use

You need the SKY130 PDK in `$PDK_ROOT` (`sky130A`), ngspice, Magic, netgen and KLayout, and `signoff`, the project's sign-off tool. It judges every row of the specification over the corners, runs DRC and LVS on the drawn core and simulates the extracted core. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make pulse     # installs the Python packages, draws and extracts the core, simulates the typical pulse, writes doc/monocycle.png
make test      # installs the Python packages, runs the unit tests, then signoff run on every configuration in signoff/
```

`make tune CORNER=ss_cold` (likewise bpsk, energy, wake, standby, jitter) runs one row bench at one corner through `signoff sim`. `make design CORNER=tt` runs the block design benches in `benches/design/` on the schematic, `make crossings` runs them at the crossings of the ranges and writes `doc/crossings.rst`, and `make tables` builds the device, gm/ID, inverter and capacitance tables that `lorimp/sizing.py` sizes from. `make layout` writes the core's GDS into `build/layout/`, and `make layout-png` redraws `doc/core_layout.png`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | pulse clock, 10 MHz nominal, one pulse per rising edge |
| EN | input | high turns the header on and opens the steering; change it at least 5 ns away from either CLK edge, and raise it at least 20 ns before the first pulse edge |
| DATA | input | 1 gives a positive-first monocycle; change it at least 5 ns away from either CLK edge |
| VCTRL | analog input | 0 to VDD, high impedance; higher is longer |
| OUT | RF output | monocycle into 50 ohm, DC-grounded by the shunt inductor |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, `tx_core.spice` (the drawn core) and `lorimp_tx.spice` (the IP) |
| layout/ | `core.py`, the gdstk script that draws the core, and `png.py`, which pictures it |
| benches/ | row benches, the core bench and, in `design/`, the block design benches |
| lorimp/ | pulse measurements, sizing tables, bench scripts, crossing runs |
| signoff/ | the locked limits, the configurations and the pending list |
| tests/ | measurement and bench tests, their trace cases and the planted faults |
| doc/ | design review, design notes, crossing runs and plots |
