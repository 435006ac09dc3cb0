Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix. Figures name the run that made them. All are schematic figures unless stated otherwise.

Separated lobes put the spectrum below the band
-----------------------------------------------

The plan's driver had 35 ps edges, so OUT was two narrow lobes W apart. A numerical study of that shape (smoothed rectangle through the shaper's differentiator, not a circuit run) put the spectral peak at 2.9 GHz for a 249 ps pulse with 38 ps edges and at 2.4 GHz at 289 ps, below the 3.1 to 5 GHz band, while the duration, amplitude and polarity rows all passed. The cause is that the lobe width is set by the edge and not by W. The fix is to let the driver's last stage slew-limit, so that the output lobes widen with W and overlap. The same study gave a spectral peak near 0.85 over the duration once the lobes overlap. The project rows spectral_peak_low and spectral_peak_high guard it.

Narrow pulses die in the steering path
--------------------------------------

A slew-limited last stage needs W of 55 to 80 ps at its input for 210 to 260 ps at OUT, because the return edge leaves a tail of about 100 ps. A 10-stage driver with a taper of 1.45 and a modulator with 1 um pass gates lost every pulse under 90 ps at tt (``benches/design/output_driver.sp``). The pass gates' on-resistance with the diffusion and gate load behind them gave 60 to 80 ps edges, and a pulse shorter than about one and a half edges never reaches the next stage's trip point. SKY130 inverters at a fan-out of four have 85 ps edges at tt (``make tables``), so the limit cannot be moved far by sizing.

The path was made short and strong instead: a two-inverter buffer at the modulator input (3 um, then 8 um n), 10 um and 6 um n pass gates and a two-stage driver ending in 20 um n and 52 um p (about 25 ps edges). The slew-limited driver was dropped. Pulses under about 140 ps at P still die at tt, so the impulse former's delay stage was made three inverters long, which puts W near 120 ps at VCTRL = 0. The 210 to 260 ps band then sits just above the propagation limit, where the driver output is partly a runt and the lobes partly overlap. The tune bench at tt gives a spectral peak of 4.1 GHz at 210 ps and 3.0 GHz at 260 ps, so spectral_peak_low is still missed there. At ss the propagation limit roughly doubles, and the shortest full pulse is 347 ps at ss_cold and 264 ps at ss_hot (``signoff run``).

The branches left the modulator with different widths
------------------------------------------------------

With a 5 um n and 15 um p splitter inverter the N branch pulse came out about 25 ps wider than the P branch, so the negative pulse was 50 ps longer at every W. The P branch passes through two pass gates whose rising edges are slow, and the inverter's fast pull-down widened the low pulse on PB. A weaker n narrows PB's low pulse. Near the propagation limit the peak-to-peak changes by about 15 mV for each picosecond of W, so the balance matters most at 210 ps. With 3 um n the polarity mismatch at tt was 28% and with 3.4 um n it was 9%, both on the tune bench at tt.

The shaper capacitor sets amplitude against lobe overlap
--------------------------------------------------------

With 0.25 pF coupling caps the shortest full pulse at tt was 240 ps. Smaller caps differentiate harder and shorten the lobes. With 7, 8 and 9 um square caps the tune bench at tt gave a shortest duration of 194 to 210 ps, a spectral peak at 260 ps of 2.90, 3.01 and 3.06 GHz and a polarity mismatch of 3, 8 and 31%, because the band moves deeper into the runt region as the cap grows. The 8 um cap (about 0.13 pF) is used.

The jitter bench stalled under signoff
--------------------------------------

The jitter bench's DC sweep in 0.5 mV steps finished in 2 s in a plain ngspice run but ran for minutes under ``signoff``, whose start-up file sets HSPICE compatibility. Every point of the sweep then needed gmin stepping. The sweep is now a 10 mV pass followed by a 0.2 mV pass over 20 mV around the trip point.

The jitter estimate over-counts multi-stage blocks
--------------------------------------------------

The jitter bench biases a whole block with its output at half supply. In a block of several inverters every stage then sits at its trip point, and the first stage's noise reaches the output through the DC gain of the rest, which a switching edge never sees. The receiver alone then gives 9 ps at tt. The figure is kept as an upper estimate until each stage is biased on its own.

A 1.8 V switch left the bottom of VCTRL dead
--------------------------------------------

With an nfet_01v8 or nfet_01v8_lvt switch in the delay cell, nothing tuned below about 0.5 to 0.6 V of VCTRL, and the rest of the curve then moved 15 to 16 ps for each 0.1 V (``benches/design/delay_cell.sp`` at tt). The gm/ID table (``make tables``) shows the 1.8 V nfet passing 1 uA/um only from 0.60 V. The switch is a native nfet_03v3_nvt, which conducts from VCTRL = 0. It also conducts slightly in the reference cell with CTRL at VSS, but both cells do the same, so delta at VCTRL = 0 stays near 0.3 ps.

A minimum-length header leaks at ff_hot
---------------------------------------

The device table (``make tables``) gives 44 nA/um off current for a 0.15 um pfet_01v8 at ff_hot and 0.14 nA/um at 0.18 um. A 190 um header at 0.15 um would leak 8 uA against the 1 uA limit. The header switches use l = 0.18.
Block bench figures
-------------------

Each block bench runs one block with its next stage as load. The figures below are from the schematic at tt, made with ``python3 -m lorimp.run_deck benches/design/NAME.sp --corner tt`` (``make design`` runs them all) on the committed circuit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
   * - delay_cell
     - Delta of 0.3, 14.7, 34.8, 62.8 and 93.9 ps at VCTRL of 0, 0.45, 0.9, 1.35 and 1.8 V, monotonic. VCTRL kickback 2.4 mV through 10 kohm.
   * - impulse_former
     - W of 120, 142, 170, 207 and 246 ps at the same settings, at most 8.9 ps for each 0.1 V. P rises in 54 ps and falls in 56 ps, peaks at 97% of VDD at least, and shows a 23 mV glitch on the falling CLK edge. 1.18 pJ a pulse.
   * - output_driver
     - DRVP rises in 55 ps and falls in 41 ps (10 to 90%) into the shaper, so the slopes differ by 25%. With 140 and 180 ps source pulses through the modulator, OUT gives 192 and 262 ps (P branch) and 180 and 258 ps (N branch), with peak-to-peak of 316 and 401 mV against 193 and 404 mV. The 140 ps pulse lies at the propagation limit, hence the 48% mismatch there. 0.96 pJ for both drivers.
   * - pulse_shaper
     - Third lobe 2.3% (P branch) and 3.2% (N branch) of peak with about 200 ps pulses at the driver inputs.
   * - power_header
     - Wake to 1% in 6.4 ns, 156 pJ to charge the rails, droop of 0.95% on VDDP for a 0.43 pC pulse, 0.0002% coupled onto VDDN and VDDV.
   * - power_header_off
     - 0.00002 uA with EN low and the rails up, 0.00008 uA with the rails held low (tt).
