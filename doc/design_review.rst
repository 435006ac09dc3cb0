Design review
=============

The plan was reviewed before design work started, against the specification alone, and the faults found were fixed in the plan. A second reading of the plan added cases S1 to S3, and the first circuit added S4. The table keeps each failing case, its severity, the fix and the bench or run that covers it. A cover marked *not built yet* stands in ``signoff/pending``.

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
     - Row model_agreement (*not built yet*).
   * - R6
     - Where the lobes overlap, peak-to-peak depends on each branch's own pulse width. A 3 ps width difference between the P and P-bar paths moves it by 3.5 to 8%.
     - medium
     - Splitter and drivers sized for equal branch widths. The tune bench reports the width difference.
     - Tune bench (``width_difference_ps``), rows polarity_match and polarity_match_mismatch.
   * - R7
     - The line budget left out branch skew. The line-to-continuum ratio is 10·(ε² + tan²(πfτ)), so 3 ps of skew alone leaves 16.5 dB at 5 GHz.
     - medium
     - Branch skew held to 1 ps. The model carries the skew term.
     - Tune bench (``skew_ps``), rows spectral_lines and spectral_lines_stretch (*not built yet*).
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
     - Every bench deck (explicit maximum step). The model part is *not built yet*.
   * - S1
     - With a fast driver, OUT is two narrow lobes W apart. At 260 ps and a 35 ps edge the spectrum peaks near 2.5 GHz, below the band, while duration, amplitude and polarity all pass. A model that fits a monocycle to the duration hides this.
     - high
     - Not fixed yet. A slew-limited last stage would make the lobe width follow W, but it needs pulses of 55 to 80 ps that the steering path cannot carry (case S4). The shaper cap and the W range put the band just above the propagation limit, where the lobes partly overlap. At tt the peak is 4.1 GHz at 210 ps and 3.0 GHz at 260 ps (``signoff run``, schematic).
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
     - Row spectral_lines (*not built yet*). The rule is in the pending entry of the model bench.
   * - S4
     - The impulse travels as a pulse through the buffer, the pass-gate multiplexer and the driver. On the tune bench at tt (schematic) a pulse under about 140 ps at P died on the way, and the corner factors put the limit near twice that at ss. With W at 28 ps for VCTRL = 0, VCTRL below 1.35 V gave no output at all at tt.
     - high
     - The delay stage on the tunable path is three inverters, so W starts near 120 ps at tt. The band sits just above the limit at tt and ff. At ss the shortest full pulse is 347 ps (ss_cold, ``signoff run``), so the short end, the band search and the band figures miss there. Forming the pulse after the steering, from edges that cannot die, is the way out and changes the architecture.
     - Tune bench (``settings_without_pulse``, ``band_miss_ps``), rows duration_short and band_reach.
