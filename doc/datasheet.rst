lorimp UWB transmit core
========================

lorimp is a carrier-less impulse-radio UWB transmitter for the 3.1 to 5 GHz band on SKY130. Each rising edge of CLK sends one Gaussian-like monocycle into a 50 ohm antenna. DATA selects its polarity (BPSK), and the analog voltage VCTRL sets its duration. Between pulses every node is static, so the core draws only leakage, and when EN is low a pfet_01v8 header cuts its supply. There is no trim, so every figure here is untrimmed.

The IP is the subcircuit ``lorimp_tx`` in ``spice/lorimp_tx.spice``. It contains the drawn core ``tx_core`` (clock receiver, two delay cells, impulse former, BPSK modulator and both output drivers), the power header with its MIM decoupling on VDD, and the pulse shaper (two MIM coupling capacitors and the shunt inductor).

Operation
---------

On each rising CLK edge the core forms two edges, an early one (X) and a late one (Y), whose spacing grows with VCTRL. The modulator steers both edges into the driver of the selected polarity and holds the other driver at rest. The output gate of that driver is active between the two edges, so DRVP rises (DATA = 1) or DRVN falls (DATA = 0) for that window. The coupling capacitor and the shunt inductor differentiate the driver pulse into OUT, which gives a positive-first monocycle for DATA = 1 and a negative-first one for DATA = 0. The falling CLK edge sends nothing.

VCTRL also loads the last edges of each driver through switched capacitors, so the driver's edges slow as the pulse widens. Every VCTRL setting from 0 to VDD gives a pulse of the right polarity at every corner, and the shortest ones come at VCTRL = 0.

When EN rises, small soft-start switches fill the empty rails over a few nanoseconds, and the main header switches follow at a rate set by a poly resistor, so no rail rises faster than 1 V/ns at any corner. Each driver holds its own branch at rest through a gate on its own rail, so no lobe goes out after EN falls, or while the rails fill if EN rises while CLK is low. If EN rises while CLK is high, one lobe can go out a few nanoseconds after EN, before the first pulse.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - pulse clock, one pulse per rising edge, 10 MHz nominal
   * - EN
     - input
     - high turns the header on and opens the steering
   * - DATA
     - input
     - 1 gives a positive-first monocycle, 0 a negative-first one
   * - VCTRL
     - analog input
     - 0 to VDD, high impedance with 9 pF to VSS inside the IP. A higher voltage gives a longer pulse
   * - OUT
     - RF output
     - monocycle into 50 ohm, DC-grounded by the shunt inductor

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Requirement
     - Value
   * - EN rises before the first rising CLK edge that must give a full pulse
     - at least 20 ns
   * - DATA or EN changes away from either CLK edge
     - at least 5 ns
   * - EN rises while CLK is low, for a wake with no lobe on OUT
     - in the low half of CLK
   * - CLK edges (10 to 90%), through 50 ohm
     - 200 ps or faster
   * - Zero crossing of the monocycle after the rising CLK edge (extracted core, band pulses)
     - about 1.05 ns at tt, 1.5 ns at ss_cold

When EN falls, both branches are clamped at once, so no weakened pulse goes out while the rails decay. DATA may change in either half of the clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - VDD and VSS
     - held at the IP's pins against the ground of the OUT load. Inductance in series with both VDD and VSS moves the two polarities apart and can take their peak-to-peak difference past 10%
   * - Temperature
     - -40 to 85 C
   * - VCTRL source
     - 0 to VDD, through up to 10 kohm
   * - OUT load
     - 50 ohm with up to 150 fF of pad
   * - Shunt inductor
     - 33 nH or more, Q of 10 or more at 4 GHz

The shunt inductor is not a kit device. The IP models it as 33 nH with 82.9 ohm in series (Q = 10 at 4 GHz), and you must supply it on chip or in the package. A smaller inductance lengthens the tail after each pulse, and below about 22 nH a third lobe passes 10% of the peak and the duration jumps.

Setting the duration
--------------------

You set the duration with VCTRL. The corner moves the curve of duration against VCTRL, so you must find the setting for a wanted duration on each die, for example by measuring the spectrum. The settings that give 210, 235 and 260 ps on the nominal extracted core are recorded in ``lorimp/band_settings.toml`` (``make band``), interpolated from the tune bench's grid of 13 settings at each corner. The table gives the settings that the nominal tune bench interpolated in the clean-clone CI run, within 0.3 mV of the record, with the shortest and longest pulse of the worse polarity from the same run (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 19 19

   * - Corner
     - 210 ps
     - 235 ps
     - 260 ps
     - Shortest pulse
     - Longest pulse
   * - tt (1.80 V, 27 C)
     - 0.53 V
     - 0.71 V
     - 0.85 V
     - 158 ps
     - 398 ps
   * - ss_cold (1.62 V, -40 C)
     - 0.15 V
     - 0.26 V
     - 0.34 V
     - 188 ps
     - 637 ps
   * - ss_hot (1.62 V, 85 C)
     - 0.08 V
     - 0.24 V
     - 0.38 V
     - 201 ps
     - 531 ps
   * - ff_cold (1.98 V, -40 C)
     - 0.98 V
     - 1.14 V
     - 1.32 V
     - 124 ps
     - 308 ps
   * - ff_hot (1.98 V, 85 C)
     - 0.91 V
     - 1.13 V
     - 1.35 V
     - 147 ps
     - 313 ps

The shortest pulse comes at VCTRL = 0. At ss_hot the 210 ps setting lies 0.075 V above it, so a die at that corner has little range below the band.

The duration also moves with the supply. At tt and the 235 ps setting it changes by -5.4 ps for each 1% of VDD, from 266.3 ps at 1.71 V to 212.6 ps at 1.89 V as the mean of both polarities (``make supply``, extracted core), so the supply must be held as tightly as the duration, or VCTRL set against the supply that the die will see.

.. image:: duration_vctrl.png

Electrical characteristics
--------------------------

Each row gives the figure at tt (1.80 V, 27 C) and at the worst of the five corners. Rows marked *extracted* are transistor runs of the extracted core (C only, its parallel fingers merged by ``make netlist``) with the header and the shaper as schematics. Rows marked *model* come from the model below, whose parameters are taken from the extracted core's driver waveforms. Every figure comes from one clean-clone run of ``.ci/run`` (``signoff run signoff/lorimp.toml``) on the circuit that this datasheet describes. The mismatch samples and the model ran at the band settings of ``lorimp/band_settings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 21 18

   * - Parameter
     - Limit
     - tt
     - Worst corner
     - Source
   * - Shortest duration that VCTRL reaches
     - at most 210 ps
     - 158.1 ps
     - 201.4 ps (ss_hot)
     - extracted
   * - Longest duration that VCTRL reaches
     - at least 260 ps
     - 397.7 ps
     - 308.0 ps (ff_cold)
     - extracted
   * - Peak-to-peak into 50 ohm over the band
     - at least 100 mV
     - 295.2 mV
     - 217.6 mV (ss_hot)
     - extracted
   * - Peak-to-peak difference between polarities
     - at most 10%
     - 3.7%
     - 6.6% (ff_hot)
     - extracted
   * - Same, ten mismatch samples a corner
     - at most 10%
     - 3.3 to 4.0%
     - 14.6% (ss_hot), missed in 3 of 50 samples
     - extracted
   * - Energy per pulse at 10 MHz, VCTRL = VDD
     - at most 12 pJ
     - 8.74 pJ
     - tt only
     - extracted
   * - First pulse after EN, duration error
     - at most 10%
     - 0.49%
     - 1.65% (ss_cold)
     - extracted
   * - First pulse after EN, amplitude error
     - at most 10%
     - 0.04%
     - 0.15% (ss_cold)
     - extracted
   * - Fastest rail rise at a wake from empty rails
     - at most 1 V/ns
     - 0.46 V/ns
     - 0.65 V/ns (ff_hot)
     - extracted
   * - Supply current with EN low, clock running
     - at most 1 uA
     -
     - 0.156 uA (ff_hot only)
     - extracted
   * - Spectral lines under the continuum in 1 MHz, PRBS-15 BPSK, with mismatch
     - at least 10 dB
     - 13.9 dB
     - 5.4 dB (ss_cold), missed at ss_cold, ss_hot and ff_hot
     - model
   * - Model duration against transistors
     - at most 8%
     - 0.49%
     - 0.73% (ss_hot)
     - model
   * - Edge jitter added by the core, estimate from .noise
     - below 2 ps rms
     - 0.44 ps
     - 0.69 ps (ss_hot)
     - schematic stages
   * - Spectral peak of the 210 to 260 ps pulses
     - 3.1 to 5 GHz
     - 2.90 to 4.05 GHz
     - 2.65 GHz (ff_cold), missed
     - extracted
   * - Width difference between polarities
     - at most 1.5 ps
     - 4.45 ps
     - 12.03 ps (ss_hot), missed
     - extracted
   * - Skew between polarities
     - at most 1.5 ps
     - 10.58 ps
     - 46.28 ps (ff_cold), missed
     - extracted
   * - Width difference between polarities, with mismatch
     - at most 1.5 ps
     - 1.9 to 14.2 ps
     - 29.8 ps (ss_hot), missed
     - extracted
   * - Skew between polarities, with mismatch
     - at most 1.5 ps
     - 6.4 to 18.4 ps
     - 50.5 ps (ff_cold), missed
     - extracted

The line margin is set by the difference between the two polarities. At tt the skew stays within 18.4 ps and the width difference within 14.2 ps over the ten mismatch samples, and the model puts the lines 13.9 dB under the continuum in the worst sample. At ss and ff_hot the polarities differ more, because the stacked pfets of the P gate and the stacked nfets of the N gate shift against each other with the corner and the temperature.

Pulse and spectrum
------------------

At tt and the 235 ps setting (VCTRL = 0.71 V) the extracted core gives the two monocycles below (``make pulse``): 236.4 and 233.1 ps, 298.7 and 309.6 mV peak to peak, spectral peaks of 3.28 and 3.45 GHz.

.. image:: monocycle.png

The model predicts the spectrum of a PRBS-15 BPSK train at 10 MHz at full amplitude. The plot shows the continuum and the discrete 10 MHz lines in 1 MHz against the indoor UWB emission limits of FCC Part 15 Subpart F, section 15.517, for a 0 dBi antenna (``python3 -m lorimp.spectrum``, tt, the extracted core at VCTRL = 0.71 V, the recorded 235 ps setting). In the band the continuum peaks at -69.8 dBm in 1 MHz at 3.77 GHz, about 28 dB under the -41.3 dBm limit, so you can raise the pulse rate or the gain of the antenna. From 1.30 to 1.60 GHz the continuum exceeds the -75.3 dBm limit by up to 1.6 dB, so you need at least 2 dB of roll-off there from the antenna or a filter. The lines of this nominal pulse lie 22.4 dB under the continuum, and the mismatch samples and the corners bring them closer (see the table above).

.. image:: spectrum.png

The model
~~~~~~~~~

``lorimp/model.py`` describes each polarity as y(t) = -2a²A·(t - t0)·exp(-a²(t - t0)²), whose duration is 3.91/a and whose spectral peak lies at 0.88 over the duration. The model bench (``python3 -m lorimp.benches.model``, run by signoff at every corner) takes its parameters from block runs at the same corner:

* each driver's DRV waveform from a transient of the extracted core, at the three band settings and in ten fixed-seed mismatch samples at the middle one,
* the shaper's transfer function from each DRV to OUT, with the idle driver held and the 50 ohm and pad load, from an AC run of the shaper,
* the edge jitter from the jitter estimate of each stage.

Each DRV waveform is passed through the transfer function. Then a and A are fitted to the duration and peak-to-peak of the result, and t0 is placed halfway between its outer 10% crossings. The spectrum of the train is the exact sum of all 32767 pulses at each 10 MHz line from 3.1 to 5 GHz and at eight continuum frequencies beside each line, read in 1 MHz. The bench also simulates the transistor pulse at the same VCTRL and prints the difference in duration.

Energy in bursts
----------------

The figure that matters for a duty-cycled radio is the energy per pulse when EN wakes the core just before each burst. The decoupling sits on VDD ahead of the header, so a wake charges only the core's own capacitance and the header switches' gates, and the burst bench integrates the supply current over the whole EN cycle, from EN's rise through its fall. Each burst starts from empty rails with EN raised 20 ns before the first edge (``python3 -m lorimp.burst``, tt, extracted core, VCTRL = 0.71 V, the recorded 235 ps setting, every length simulated whole).

.. image:: energy_burst.png

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pulses in the burst
     - Burst energy
     - Energy per pulse
     - Against settled
   * - 1
     - 21.1 pJ
     - 21.11 pJ
     - 2.51
   * - 2
     - 29.2 pJ
     - 14.60 pJ
     - 1.74
   * - 4
     - 46.0 pJ
     - 11.50 pJ
     - 1.37
   * - 8
     - 79.6 pJ
     - 9.95 pJ
     - 1.19
   * - 16
     - 146.8 pJ
     - 9.17 pJ
     - 1.09
   * - 32
     - 281.2 pJ
     - 8.79 pJ
     - 1.05

A 32-pulse burst costs 1.05 times the settled 8.40 pJ a pulse at this setting, and the whole EN cycle adds about 12.4 pJ to a burst. Because the rails hold no charge through a sleep, the length of the sleep does not change these figures, apart from the standby current.

Layout
------

The drawn core is 137 by 65 um, in three rows, with the tunable and reference paths and the two drivers drawn alike. It is DRC-clean in KLayout's and Magic's rules and matches its schematic in Magic and netgen (``signoff run signoff/tx_core.toml``). The header, its decoupling, the shaper and the inductor are not drawn.

.. image:: core_layout.png
