Design review
=============

The plan was reviewed before design work started, against the specification alone, and the faults found were fixed in the plan. A second reading of the plan added cases S1 to S3, and the first circuit added S4. S1 and S4 could not be fixed within the first plan, so the impulse is now formed in the output stage from two steered edges, and that second plan was reviewed again (cases V1 to V5). The table keeps each failing case, its severity, the fix and the bench or run that covers it. A cover that is not met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 6.8 nH shunt inductor rings with the 0.55 pF at OUT near 2.6 GHz. A third lobe then passes 10% of peak and the duration jumps by about 100 ps, so no setting gives 210 to 260 ps while both ends of the sweep still pass.
     - high
     - Shunt inductor of 22 to 33 nH with series resistance for Q = 10 at 4 GHz. The tune bench sweeps VCTRL in 9 settings and reports the largest duration step.
     - ``benches/design/pulse_shaper.sp`` (third lobe), tune bench (``step_max_ps``), rows duration_short and duration_long.
   * - R2
     - The delay cell was tuned on its falling output edge. Its capacitor rests near VCTRL minus a threshold, close to the next stage's trip point, so VCTRL below about 1.6 V tunes nothing.
     - high
     - The rising output edge is tuned. The capacitor is discharged between pulses and loads the whole swing up to the trip point. A matched inverter follows each delay cell and the tunable path adds the inverted delay stage.
     - ``benches/design/delay_cell.sp`` (delta against VCTRL), tune bench at every corner.
   * - R3
     - Budgets assumed about 12% corner spread, where the kit's gates are 1.7 to 2.1 times slower at ss and 0.72 to 0.78 times at ff. The duration limits then fail at both ends.
     - high
     - Budgets taken from the kit's corner factors, with driver edges near 25 ps at tt. The shortest pulse that crosses the steering path doubles at ss (case S4), so the short end is still missed at ss and stands in the pending list.
     - Rows duration_short and duration_long at five corners, ``benches/design/impulse_former.sp`` and ``benches/design/output_driver.sp``.
   * - R4
     - One shared decoupling capacitor droops about 6% during a driver pulse. The idle N driver rests on that rail and couples the droop to OUT for one polarity only, a systematic amplitude mismatch.
     - medium
     - Each driver has its own supply branch and decoupling in the power header, so one driver's pulse does not move the other's rest level. At least 25 pF in all.
     - ``benches/design/power_header.sp`` (droop, coupling), rows polarity_match, polarity_match_mismatch, wake_duration and wake_amplitude.
   * - R5
     - The model took the monocycle width from W and the driver edge only and left out the output network. Its duration then differs from the transistors by 14 to 71%.
     - high
     - The model passes the block-simulated driver waveform through the shaper's transfer function before it fits the monocycle.
     - Row model_agreement at every corner. The model bench simulates the transistor pulse at the same VCTRL, and the model's duration is within 0.45 to 1.0% of it at the five corners.
   * - R6
     - Where the lobes overlap, peak-to-peak depends on each branch's own pulse width. A 3 ps width difference between the P and P-bar paths moves it by 3.5 to 8%.
     - medium
     - Splitter and drivers sized for equal branch widths. The tune bench reports the width difference.
     - Tune bench (``width_difference_ps``), rows polarity_match and polarity_match_mismatch.
   * - R7
     - The line budget left out branch skew. The line-to-continuum ratio is 10·(ε² + tan²(πfτ)), so 3 ps of skew alone leaves 16.5 dB at 5 GHz.
     - medium
     - Branch skew held to 1 ps. The model carries the skew term.
     - Tune bench (``skew_ps``), model bench (each polarity's own timing from its outer 10% crossings), rows spectral_lines and spectral_lines_stretch. Skew is held to about 5 ps at tt with mismatch, not 1 ps, so spectral_lines is met only at ff (design notes).
   * - R8
     - When EN falls with the clock running, each pulse drains the decoupling, and weak, long pulses still go out for several cycles.
     - medium
     - EN gates the steering, so both branch inputs are clamped at their rest levels as soon as EN falls.
     - bpsk bench: EN falls with the clock running, and any pulse after it counts in bit_errors (rows function_typical and function).
   * - R9
     - With EN low, the operating point leaves VDDV where header and core leakage balance, possibly far above 0 V, so the wake bench would not charge from an empty rail.
     - medium
     - The wake bench starts every rail at 0 V and fails unless they are below 50 mV before EN rises.
     - wake bench (``rails_start_mv``), rows wake_duration and wake_amplitude.
   * - R10
     - The exact spectrum of a PRBS-15 train on a fine grid is about 10¹¹ terms a corner, and ngspice's default maximum step would step quiet periods at 1 ps.
     - medium
     - The model sums the train exactly at the 10 MHz lines and at a sample of continuum frequencies. Every ``.tran`` sets its maximum step.
     - Every bench deck (explicit maximum step). The model sums all 32767 pulses exactly by one FFT of each polarity's pulse positions, at 191 lines and 1528 continuum frequencies, in under a second.
   * - S1
     - With a fast driver, OUT is two narrow lobes W apart. At 260 ps and a 35 ps edge the spectrum peaks near 2.5 GHz, below the band, while duration, amplitude and polarity all pass. A model that fits a monocycle to the duration hides this.
     - high
     - The second plan forms the pulse in the output gate, with VCTRL-tuned stages that slow its edges as W grows. The tuning acts only on the part of the swing below VCTRL less a threshold, so in the band the edges grow more slowly than W. On the extracted core the 260 ps pulse peaks at 2.91 GHz at tt and 2.76 to 2.94 GHz at ff (tune bench), still under 3.1 GHz. The design notes keep three attempts.
     - Rows spectral_peak_low and spectral_peak_high (spectral peak of the 210, 235 and 260 ps pulses, both polarities, every corner). spectral_peak_low is pending.
   * - S2
     - At ss a VCTRL step can move the duration by more than the 50 ps band, so no simulated pulse lies in 210 to 260 ps while duration_short and duration_long pass and the band figures come from pulses outside the band.
     - high
     - At each corner the tune bench searches VCTRL for 210, 235 and 260 ps and measures amplitude, polarity match and spectral peak on those pulses.
     - Row band_reach (the search's largest miss at most 2 ps), rows amplitude, polarity_match and polarity_match_mismatch.
   * - S3
     - The line margin took amplitudes and skew from runs without mismatch. A 4 ps width difference between polarities from mismatch leaves about 7 dB at 5 GHz while the model reports 20 dB.
     - high
     - The model takes each branch's amplitude and both edge times from block runs that include the fixed-seed mismatch samples, builds the two polarities separately and reports the worst margin.
     - Model bench: three band settings on the nominal circuit and ten fixed-seed mismatch samples at the middle one, worst margin reported. Row spectral_lines at every corner.
   * - S4
     - The impulse travels as a pulse through the buffer, the pass-gate multiplexer and the driver. On the tune bench at tt (schematic) a pulse under about 140 ps at P died on the way, and the corner factors put the limit near twice that at ss. With W at 28 ps for VCTRL = 0, VCTRL below 1.35 V gave no output at all at tt.
     - high
     - Fixed by the second plan: only full edges travel, and no VCTRL setting loses its pulse at any corner (tune bench, ``settings_without_pulse`` is 0). The shortest pulse is now set by the untuned edges and the window that the N pulse needs, 177 ps at tt and 285 and 327 ps at ss_hot and ss_cold on the extracted core, so duration_short and band_reach are still missed at ss (design notes).
     - Tune bench (``settings_without_pulse``, ``band_miss_ps``), rows duration_short and band_reach.
   * - V1
     - A native-switched capacitor delays a rising crossing of the next stage's threshold by a different amount than a falling one. With tuned stages only at the output gate inputs, the P window would grow by what the N window loses, tens of picoseconds near VCTRL = 0.9 V, and the falling-edge order could be lost.
     - high
     - Each of the four paths into the output gates passes one tuned rising and one tuned falling edge. A scaled first stage did not cancel (design notes), so both tuned stages are equal, the first one drives a replica of the output gate, and a buffer pair drives the second.
     - ``benches/design/output_driver.sp`` (W_P - W_N, skew, falling-edge order over the VCTRL sweep), bpsk bench (falling-edge pulses), rows width_difference, skew, polarity_match and their mismatch rows.
   * - V2
     - OUT sees 50 ohm with both coupling caps and the pad, a pole of about 21 ps that does not scale with the corner. A short end sized without it measures 30 to 45 ps longer at OUT.
     - high
     - Every duration and amplitude is measured at OUT. ``lorimp/sizing.py`` carries the pole in its estimates.
     - Rows duration_short and amplitude at every corner, ``make sizes``.
   * - V3
     - Every tuned node swings once a period. Tuned stages on both branches would draw 6 to 9 pJ at VCTRL = VDD before crowbar.
     - medium
     - Both edges of a branch are steered and the idle branch is clamped whole, so only the active driver's four tuned nodes swing. ``lorimp/sizing.py`` estimates their charge.
     - energy row at VCTRL = VDD, bpsk bench with DATA changed in both clock halves.
   * - V4
     - The overdamped output network's third lobe is the inductor's L/R tail, about 7% of peak at 22 nH for the 260 ps pulse.
     - medium
     - The shunt is 33 nH with 82.9 ohm in series (Q = 10 at 4 GHz).
     - ``benches/design/pulse_shaper.sp`` (third lobe at both ends of the band, at most 2.1% at tt on the schematic), duration rows.
   * - V5
     - A VCTRL search for every mismatch sample at every corner may take CI past 30 minutes on 8 cores.
     - medium
     - Kept as a budget. The CI time of every landing is recorded with it.
     - CI run time in the landing notes.
