Design review
=============

The plan was reviewed before design work started, against the specification alone, and the faults found were fixed in the plan. A second reading of the plan added cases S1 to S3, and the first circuit added S4. S1 and S4 could not be fixed within the first plan, so the impulse is now formed in the output stage from two steered edges, and that second plan was reviewed again (cases V1 to V5). Probes of the second circuit's extracted core gave cases C1 to C7, and the revised plan (a fast pulse path, the decoupling ahead of the header, clamps on the drivers' own rails) was reviewed once more (cases D1 to D4). Probes of the third circuit's extracted core at ss gave cases E1 to E7, and the second revision (output-gate devices sized by their jobs, binned native switches, benches of fixed work) was reviewed once more (cases F1 to F5). The table keeps each failing case, its severity, the fix and the bench or run that covers it. A cover that is not met stands in ``signoff/pending``.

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
     - Fixed by the second plan: only full edges travel. The shortest pulse is now set by the window that the output gate needs for a full pulse, 181 ps at tt and 243 and 267 ps at ss_hot and ss_cold on the third circuit's extracted core, so duration_short and band_reach are still missed at ss, and the lowest VCTRL settings give no full pulse (case C2, design notes).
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
   * - C1
     - The second circuit's pulse path was slow. Its X and Y edges were 145 and 191 ps at tt and 165 and 264 ps at ss_cold on the extracted core, and the window at VCTRL = 0 grew 2.5 times from tt to ss_cold, where a fan-out-of-four chain slows 1.36 times. The short end was 322 ps at ss_cold.
     - high
     - Each delay cell drives a small inverter and a fan-out-2 taper, and the delay stage is one inverter. The window at VCTRL = 0 grows 1.55 times from tt to ss_cold at the former and 1.47 to 1.49 times at the output gates on the extracted core (edge bench). The short end at ss is still missed, because the output gate needs a wider window than the budget allows (design notes, four attempts).
     - Edge bench (``make edges``) at tt and ss_cold, rows duration_short and band_reach at every corner.
   * - C2
     - At low VCTRL the output gates gave runts whose polarity the gates' input feedthrough decided, so no full pulse came out below about 0.23 V at tt and 0.3 to 0.4 V at ss, and the band sat at 0.59 to 0.78 V at tt with 26 ps per 100 mV.
     - high
     - A full pulse of both polarities now comes out from about 0.45 V at tt (0 and 0.225 V give none) and from 0 or 0.25 V at ff, and the band moved to 0.68 to 1.01 V at tt, 15 to 16 ps per 100 mV (tune bench, extracted core). A full pulse at every VCTRL and every corner is not reached within the energy budget, and the settings without a pulse stand in ``signoff/pending``.
     - Tune bench (settings without a full pulse, at every corner).
   * - C3
     - The second circuit spent 11.83 pJ a pulse at VCTRL = VDD, mostly in replica gates as large as the output gates and in 60 um series stacks.
     - medium
     - The first tuned stage and its replica are a sixth of the second stage and the output gate, the output gates are 70 and 22 um, and ``lorimp/sizing.py`` sums the energy node by node with the extracted wiring.
     - Rows energy and energy_budget (at most 8 pJ at tt), ``make sizes``, the split by rail in the design notes.
   * - C4
     - 47 pF of MIM behind the header switches was charged from empty at every wake, about 150 pJ, so a 32-pulse burst cost 16.2 pJ a pulse against 11.8 pJ settled.
     - medium
     - The decoupling is on VDD ahead of the switches, and the switches are sized so that their on-resistance alone holds each rail within 3% during a pulse.
     - ``make burst`` (32-pulse energy a pulse against settled, whole EN cycle), ``benches/design/power_header.sp`` (droop, wake time, cycle charge).
   * - C5
     - The dual output gates' edges drifted apart with the corner, up to 34 ps of width difference at ss_cold and 42.6 ps of skew at ff_cold, and the model's line margin was -5.0 dB at ss_cold.
     - medium
     - The gates are sized as duals at tt. Their pull-up and pull-down still shift against each other at ss, so the rows stay pending with their figures.
     - Rows width_difference, skew and their mismatch rows, spectral_lines, edge bench (DRV swings).
   * - C6
     - The datasheet's spectrum passed the indoor limit of FCC Part 15 Subpart F (section 15.517) in 0.96 to 1.61 GHz by 1.1 dB at full amplitude.
     - low
     - Not rerun for the third circuit.
     - Datasheet spectrum plot (``make plots``, not rerun).
   * - C7
     - CI took 36 minutes on 8 cores, mostly the tune search bisecting towards a short end that ss cannot reach.
     - low
     - The bpsk bench's maximum step outside the time-point grid is 200 ps. The tune search still bisects at ss.
     - CI time in the landing notes.
   * - D1
     - A 6 pJ target is inconsistent with a 120 and 44 um output gate, whose inputs need 3.7 to 5.6 pJ of tuned charge.
     - high
     - The energy target is 8 pJ and the output gate 70 and 22 um. The 120 and 44 um gate costs 9.66 pJ on the schematic (design notes).
     - Row energy_budget, ``make sizes``.
   * - D2
     - Switches sized for 3% droop are 1,200 to 2,000 um, and a wake bench that stops before EN falls never counts their gates.
     - medium
     - The switches are 700 um on each driver rail and 280 um on VDDV, and the burst bench integrates the supply current over the whole EN cycle. The switch gates are charged from VDD when EN rises, so EN's fall takes almost nothing (design notes).
     - ``make burst``, ``benches/design/power_header.sp`` (cycle charge).
   * - D3
     - Fan-out 3 cannot give 40 ps edges: a fan-out-3 chain has 61 to 75 ps at tt and 66 to 98 ps at ss_cold.
     - medium
     - Edge budgets of 75 ps at tt and 100 ps at ss_cold, and a window ratio of at most 1.5 between ss_cold and tt.
     - Edge bench (``make edges``) at tt and ss_cold, recorded in the design notes.
   * - D4
     - After EN falls the running clock empties VDDV while VDDP holds, and at a wake VDDP rises ahead of VDDV, so inputs clamped to VDDV let the P gate fire.
     - medium
     - Each driver's buffers are NOR (P) and NAND (N) gates on the driver's own rail, held by a select that is low whenever EN is low or VDDV is down. A wake from empty rails then still fired a lobe of 36% of the settled peak, because the rails filled in under a nanosecond, so soft-start switches fill the rails first and the main switches follow once both driver rails are up.
     - bpsk bench (wake from empty rails, 1 us of clock after EN falls, any lobe over 10% of the settled peak), rows function_typical and function.
   * - E1
     - The output gates were symmetric. The NAND's rest-hold pfet was 70 um like its closing pfet and the NOR's rest-hold nfet 22 um like its closing nfet, so DRVN carried 140 um of pfet drain. At ss_hot the N pulse was a runt with an 18% precursor at VCTRL = 0, and at ss_cold it ran 35 to 55 ps longer than the P pulse at every VCTRL.
     - high
     - Every output-gate device is sized for its job, and each second tuned stage for the gate input it drives. The rest-hold devices are 14 um (NOR) and 24 um (NAND), each the smallest that holds the falling CLK edge near 5% of the peak at ss. Both polarities give a pulse of the right sign at VCTRL = 0 at every corner, and the shortest pulse is 187.7 ps at ss_cold and 201.4 ps at ss_hot, although DRV swings only 60 to 75% of VDD there (design notes).
     - Tune bench at ss_cold and ss_hot (rows duration_short, polarity_match), edge bench at the four outer corners.
   * - E2
     - The 8 pJ target was read as the limit on the output gate, while the probes showed that the balance between the polarities, not the gate's size, set the short end at ss.
     - high
     - The gates were balanced first and sized second. The result costs 8.7 pJ against the 8 pJ target, and the attempts to find the charge elsewhere in the core are recorded with both figures in the design notes.
     - Rows energy and energy_budget, ``make sizes``, split by rail in the design notes.
   * - E3
     - The long end at ff_hot was 261.4 ps at VCTRL = VDD, with no margin.
     - medium
     - More tuned capacitance in the delay cell (12.6 um2 behind four 0.7 um switches), which costs little energy. The longest pulse is 313.4 ps at ff_hot and 308.0 ps at ff_cold.
     - Row duration_long at ff_hot.
   * - E4
     - The native tuning switches were drawn at 3, 6 and 2.75 um, widths that the kit's standard ngspice library does not bin, so a user of that library could not simulate the IP.
     - medium
     - Every native switch is 0.7, 1, 4 or 10 um at l = 0.5 um, one instance each.
     - ``make kit-library``, one bench deck through the kit's standard library at tt (design notes).
   * - E5
     - CI took 94 minutes on 8 cores, mostly the model bench stepping VCTRL past runts at ss.
     - medium
     - Every bench does a fixed amount of work (F4). That alone left a clean-clone run past 46 minutes, because every finger of the extracted core was a device of its own, so signoff now simulates the extracted core with its parallel identical fingers merged, the header writes its switch fingers as one instance each, the time-point grid is 7.5 ps and every run uses the KLU solver. A clean-clone run then took 24.2 minutes on 8 cores.
     - CI time in the design notes, with the longest benches named.
   * - E6
     - At the recorded 235 ps setting at ss_cold every P pulse carried a leading lobe at 10.0% of its peak, so its polarity and duration flipped from edge to edge.
     - medium
     - Follows E1. The precursor stays under 10% at every grid setting of the tune bench, and the opening pfet of the NOR is kept at 75 um because a wider one raised it.
     - Tune bench at ss_cold, edge bench (precursor).
   * - E7
     - A 5% supply step moved the 235 ps setting by about 5 ps per 1% of VDD, and the datasheet gave no supply sensitivity.
     - low
     - The datasheet states the duration's supply sensitivity at tt.
     - Datasheet, supply sensitivity run.
   * - F1
     - The plan did not say which stack device sits at the output. With the late input's device at DRV, the stack's middle node shares its charge with DRV on the falling CLK edge, and a cut rest-hold device lets that put a lobe of 11 to 25% of the peak on OUT.
     - high
     - The opening device sits at the output and the late input's device at the rail in both gates, and each rest-hold device is the smallest that keeps OUT near 5% of the peak on the falling CLK edge at every corner.
     - bpsk bench (lobes on falling CLK edges), edge bench (OUT after the falling CLK edge).
   * - F2
     - The precursor bound held at tt only, and a mismatch sample that pushes a precursor past 10% moves its measured duration by about 25 ps.
     - medium
     - Precursor under 8% of the peak where it can be held, and recorded at every corner.
     - Edge bench (precursor), tune bench with mismatch.
   * - F3
     - DRVN follows VDDN up through its clamped NAND at every wake, and a rail ramp faster than about 1 V/ns puts a lobe on OUT.
     - medium
     - The rails rise no faster than 1 V/ns at ff_cold.
     - Wake bench (project row rail_slew), bpsk bench (lobe before the first edge).
   * - F4
     - The CI rule changed only the sample search, while the model bench's step-up took most of the time.
     - medium
     - The nominal tune runs a fixed grid of 13 VCTRL settings and one transient at the three interpolated band settings. The samples and the model run at the recorded settings, and a setting without a full pulse fails the run. ``make tune-samples`` keeps the per-sample grid.
     - CI time in the design notes, ``tests/test_benches.py``.
   * - F5
     - This ngspice bins an nf device by its total width, so fingers at a binned width still fail.
     - low
     - Separate instances or a single binned width (E4).
     - ``make kit-library``.
   * - G1
     - EN rising while CLK is high sends a lobe to OUT, and series inductance on VDD and VSS can take the polarity match past 10%. No document stated either condition.
     - low
     - Both conditions stated.
     - Datasheet timing and operating conditions.
