lorimp UWB transmit core
========================

lorimp is a carrier-less impulse-radio UWB transmitter for the 3.1 to 5 GHz band on SKY130. Each rising edge of CLK sends one Gaussian-like monocycle into a 50 ohm antenna. DATA selects its polarity (BPSK), and the analog voltage VCTRL sets its duration. Between pulses every node is static, so the core draws only leakage, and when EN is low a pfet_01v8 header cuts its supply. There is no trim, so every figure here is untrimmed.

The IP is the subcircuit ``lorimp_tx`` in ``spice/lorimp_tx.spice``. It contains the drawn core ``tx_core`` (clock receiver, two delay cells, impulse former, BPSK modulator and both output drivers), the power header with its MIM decoupling, and the pulse shaper (two MIM coupling capacitors and the shunt inductor).

Operation
---------

On each rising CLK edge the core forms two edges, an early one (X) and a late one (Y), whose spacing grows with VCTRL. The modulator steers both edges into the driver of the selected polarity and holds the other driver at rest. The output gate of that driver is active between the two edges, so DRVP rises (DATA = 1) or DRVN falls (DATA = 0) for that window. The coupling capacitor and the shunt inductor differentiate the driver pulse into OUT, which gives a positive-first monocycle for DATA = 1 and a negative-first one for DATA = 0. The falling CLK edge sends nothing.

VCTRL also loads the last edges of each driver through switched capacitors, so the driver's edges slow as the pulse widens, and the monocycle keeps its shape over the band. At the bottom of the VCTRL range the window is too short for the output gate, and the negative pulse is lost first. Up to about 0.25 V, depending on the corner, no full pulse of both polarities goes out, so keep VCTRL at the band settings below.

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
   * - CLK edges (10 to 90%), through 50 ohm
     - 200 ps or faster
   * - Zero crossing of the monocycle after the rising CLK edge (extracted core, band pulses)
     - about 1.0 ns at tt, 1.4 ns at ss_cold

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

You set the duration with VCTRL. The curves below come from the extracted core at the five corners (``python3 -m lorimp.curves``, nine settings from 0 to VDD at each corner). The corner moves the curve, so you must find the setting for a wanted duration on each die, for example by measuring the spectrum.

.. image:: duration_vctrl.png

The settings that give 210, 235 and 260 ps on the nominal extracted core are recorded in ``lorimp/band_settings.toml`` (``make band``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 210 ps
     - 235 ps
     - 260 ps
     - Shortest pulse
   * - tt (1.80 V, 27 C)
     - 0.59 V
     - 0.69 V
     - 0.78 V
     - 179 ps
   * - ff_cold (1.98 V, -40 C)
     - 0.87 V
     - 0.98 V
     - 1.08 V
     - 113 ps
   * - ff_hot (1.98 V, 85 C)
     - 0.99 V
     - 1.13 V
     - 1.27 V
     - 143 ps
   * - ss_hot (1.62 V, 85 C)
     - not reached
     - 0.43 V
     - 0.50 V
     - 220 ps at 0.38 V
   * - ss_cold (1.62 V, -40 C)
     - not reached
     - not reached
     - not reached
     - 322 ps at 0.34 V

At ss_cold the shortest pulse is longer than 260 ps, so the band is not reached there, and at ss_hot it starts at 220 ps.

Electrical characteristics
--------------------------

Each row gives the figure at tt (1.80 V, 27 C) and at the worst of the five corners. Rows marked *extracted* are transistor runs of the extracted core (C only) with the header and the shaper as schematics. Rows marked *model* come from the model below, whose parameters are taken from the extracted core's driver waveforms. The duration, amplitude, polarity and spectral peak rows of the nominal circuit come from the tune bench at every corner (``make band``), and the other rows from ``signoff run signoff/lorimp.toml``, both on the circuit that this datasheet describes.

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
     - 179 ps
     - 322 ps (ss_cold), missed
     - extracted
   * - Longest duration that VCTRL reaches
     - at least 260 ps
     - 484 ps
     - 357 ps (ff_hot)
     - extracted
   * - Peak-to-peak into 50 ohm over the band
     - at least 100 mV
     - 276 mV
     - 154 mV (ss_hot)
     - extracted
   * - Peak-to-peak difference between polarities
     - at most 10%
     - 4.8%
     - 15.8% (ss_hot), missed
     - extracted
   * - Same, ten mismatch samples
     - at most 10%
     - 5.4%
     - 16.2% (ss_hot), missed
     - extracted
   * - Energy per pulse at 10 MHz, VCTRL = VDD
     - at most 12 pJ
     - 11.83 pJ
     - tt only
     - extracted
   * - First pulse after EN, duration error
     - at most 10%
     - 0.88%
     - 2.75% (ss_cold)
     - extracted
   * - First pulse after EN, amplitude error
     - at most 10%
     - 0.09%
     - 0.23% (ss_cold)
     - extracted
   * - Supply current with EN low, clock running
     - at most 1 uA
     -
     - 0.023 uA (ff_hot only)
     - extracted
   * - Spectral lines under the continuum in 1 MHz, PRBS-15 BPSK, with mismatch
     - at least 10 dB
     - 8.1 dB
     - -5.0 dB (ss_cold), missed
     - model
   * - Model duration against transistors
     - at most 8%
     - 0.70%
     - 1.0% (ss_hot)
     - model
   * - Edge jitter added by the core, estimate from .noise
     - below 2 ps rms
     - 0.51 ps
     - 0.80 ps (ss_hot)
     - schematic stages
   * - Spectral peak of the 210 to 260 ps pulses
     - 3.1 to 5 GHz
     - 3.06 to 4.27 GHz
     - 2.67 GHz (ss_cold), missed
     - extracted
   * - Width difference between polarities, with mismatch
     - at most 1.5 ps
     - 6.3 ps
     - 42.8 ps (ss_cold), missed
     - extracted
   * - Skew between polarities, with mismatch
     - at most 1.5 ps
     - 4.8 ps
     - 50.8 ps (ff_cold), missed
     - extracted

The line margin is set by the difference between the two polarities. At tt the skew and width difference stay within 5 and 6.3 ps over the ten mismatch samples, and the model puts the lines 8.1 dB under the continuum in the worst sample. A direct transform of the same transistor pulses gives 9.2 to 19.5 dB. The model reads about 3 dB lower, because it places each monocycle halfway between its outer 10% crossings (design notes). At ss the polarities differ more, and at ff the 10 dB row is met.

Pulse and spectrum
------------------

At tt and VCTRL = 0.45 V the extracted core gives the two monocycles below (``make pulse``).

.. image:: monocycle.png

The model predicts the spectrum of a PRBS-15 BPSK train at 10 MHz at full amplitude. The plot shows the continuum and the discrete 10 MHz lines in 1 MHz against the indoor UWB emission limits of FCC Part 15 Subpart F, section 15.517, for a 0 dBi antenna (``python3 -m lorimp.spectrum``). In the band the continuum peaks at -70 dBm in 1 MHz, about 29 dB under the -41.3 dBm limit, so you can raise the pulse rate or the gain of the antenna. From 1.38 to 1.61 GHz the continuum exceeds the -75.3 dBm limit by up to 1.1 dB, so you need at least 2 dB of roll-off there from the antenna or a filter. The lines of this nominal pulse at VCTRL = 0.69 V lie 11.3 dB under the continuum, and the mismatch samples bring them closer (see the table above).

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

The figure that matters for a duty-cycled radio is the energy per pulse when EN wakes the core just before each burst. The header must first charge the 47 pF of rail decoupling, about 164 pJ from empty rails, and each pulse then costs about 11 pJ at VCTRL = 0.69 V. The plot gives the energy per pulse against burst length for bursts from empty rails and after sleeps of 10 us, 1 ms and 1 s with EN low and the clock running (``python3 -m lorimp.burst``, tt, extracted core). Only the 32-pulse burst from empty rails is simulated whole (``benches/burst.sp``, 16.17 pJ a pulse). The other points are computed from that run's wake and settled energies, a simulated 10 us sleep that gives the rail decay, and the measured standby current, and they include the standby energy of the sleep.

.. image:: energy_burst.png

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Case
     - 1 pulse
     - 8 pulses
     - 32 pulses
     - 1000 pulses
   * - empty rails
     - 176 pJ
     - 31.7 pJ
     - 16.2 pJ (simulated)
     - 11.3 pJ
   * - after 10 us
     - 67 pJ
     - 18.2 pJ
     - 12.9 pJ
     - 11.2 pJ
   * - after 1 ms
     - 139 pJ
     - 27.0 pJ
     - 15.1 pJ
     - 11.2 pJ
   * - after 1 s
     - 300 pJ
     - 47.2 pJ
     - 20.1 pJ
     - 11.4 pJ

Past 1 ms the rails are computed from an exponential fitted to the end of the 10 us sleep. Leakage falls faster than the rail voltage, so these wake energies are probably a few percent high.

Layout
------

The drawn core is 120 by 65 um, in three rows, with the tunable and reference paths and the two drivers drawn alike. It is DRC-clean in KLayout's and Magic's rules and matches its schematic in Magic and netgen (``signoff run signoff/tx_core.toml``). The header, its decoupling, the shaper and the inductor are not drawn.

.. image:: core_layout.png
