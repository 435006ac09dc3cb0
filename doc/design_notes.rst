Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix. Figures name the run that made them. All are schematic figures unless stated otherwise.

Separated lobes put the spectrum below the band
-----------------------------------------------

The plan's driver had 35 ps edges, so OUT was two narrow lobes W apart. A numerical study of that shape (smoothed rectangle through the shaper's differentiator, not a circuit run) put the spectral peak at 2.9 GHz for a 249 ps pulse with 38 ps edges and at 2.4 GHz at 289 ps, below the 3.1 to 5 GHz band, while the duration, amplitude and polarity rows all passed. The cause is that the lobe width is set by the edge and not by W. The fix is to let the driver's last stage slew-limit, so that the output lobes widen with W and overlap. The same study gave a spectral peak near 0.85 over the duration once the lobes overlap. The project rows spectral_peak_low and spectral_peak_high guard it.

Narrow pulses die in the steering path
--------------------------------------

A slew-limited last stage needs W of 55 to 80 ps at its input for 210 to 260 ps at OUT, because the return edge leaves a tail of about 100 ps. A 10-stage driver with a taper of 1.45 and a modulator with 1 um pass gates lost every pulse under 90 ps at tt. The pass gates' on-resistance with the diffusion and gate load behind them gave 60 to 80 ps edges, and a pulse shorter than about one and a half edges never reaches the trip point of the next stage. The fix was a short, strong path: a two-inverter buffer at the modulator input (3 um then 8 um n), 10 um and 6 um n pass gates and a two-stage driver ending in 20 um n and 52 um p. With a P pulse from a 2 um n inverter, pulses from 112 to 130 ps at P then give 210 to 260 ps at OUT, with the driver output still partly a runt, so the lobes overlap. Pulses under about 100 ps still die at tt, and the limit doubles at ss.

The branches left the modulator with different widths
------------------------------------------------------

With a 5 um n and 15 um p splitter inverter, the N branch pulse came out about 25 ps wider than the P branch, so the negative pulse was 50 ps longer at every W. The P branch passes through two pass gates whose rising edges are slow, and the inverter's fast pull-down widened the low pulse on PB. A 3.75 um n with the 15 um p narrows PB's low pulse. The remaining difference was about 14 ps of duration at 120 ps W.

A minimum-length header leaks at ff_hot
---------------------------------------

The device table (``make tables``) gives 44 nA/um off current for a 0.15 um pfet_01v8 at ff_hot and 0.14 nA/um at 0.18 um. A 190 um header at 0.15 um would leak 8 uA against the 1 uA limit. The header switches use l = 0.18.
