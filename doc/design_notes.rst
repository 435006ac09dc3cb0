Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix. Figures name the run that made them and say whether they come from the schematic or the extracted core. Runs called the chain are whole-chain transients of the extracted core with the header and shaper, made while sizing through ``lorimp.bench`` at one corner, one P and one N pulse a run, and not kept in the project. Runs named by a ``signoff sim`` command were made on the circuit described, one bench at one corner. The fourth circuit (output-gate devices sized by their jobs, binned native switches, benches of fixed work) comes first, then the third circuit's notes, the second's and the first's.

Symmetric output gates set the short end at ss
----------------------------------------------

The third circuit's output gates were symmetric. The NAND's pfet on XG, which only holds DRVN high between pulses, was as wide as the pfet that closes the window, and the NOR's nfet on XG as wide as its closing nfet. DRVN then carried 140 um of pfet drain, and the opening edge coupled into it through the rest-hold pfet's overlap. On the landed extracted core at VCTRL = 0 (chain, P pulse on the first CLK edge) the N pulse was a runt at ss_cold and ss_hot (DRVN swing 33% and 21% of VDD, precursor 18%), and the P pulse was a runt at ss_cold (27%, precursor 20%).

Each output-gate device is now sized for its own job, and each second tuned stage is sized for the gate input it drives, so all four gate inputs of both drivers slew alike although their loads differ (89 to 158 um of gate). A rest-hold device is the smallest that keeps OUT near 5% of the peak on the falling CLK edge. With the rest-hold devices at a fifth of their partners, the N pulse at VCTRL = 0 was full at ss_cold (210 ps, swing 77%, precursor 6.0%) and both pulses at ss_hot (180 and 203 ps), but the P pulse at ss_cold was still a runt (swing 51%, precursor 12.9%, chain of that variant). The next entries give the rest of the way. On the built circuit the tune bench gives both polarities full at VCTRL = 0 at every corner, at 185.9 and 186.2 ps at ss_cold and 200.1 and 204.3 ps at ss_hot, so duration_short is met with 24 and 6 ps to spare.

The rest-hold devices ended above a fifth. At 9 um the NOR's rest-hold nfet let OUT move 6.8 to 7.1% of the peak on the falling CLK edge at ss, and at 14 um, half of the closing nfet, 4.5 to 5.7%. The NAND's rest-hold pfet is 24 um, a quarter of its partner, and leaves 5.0 to 6.0% at ss.

The polarities drift apart with temperature
-------------------------------------------

The NOR opens its window with pfets and closes it with an nfet, and the NAND does the reverse. At 1.62 V a pfet is slowest at cold and an nfet at hot, so the P gate eats more of its window at cold and the N gate at hot. The chain (extracted core, VCTRL = 0.1 V) gives the delays from the gate input's half swing to DRV's:

.. list-table::
   :header-rows: 1

   * - Delay to DRV
     - ss_cold
     - ss_hot
   * - P opens (pfet stack)
     - 72.8 ps
     - 60.4 ps
   * - P closes (nfet)
     - 36.4 ps
     - 48.6 ps
   * - N opens (nfet stack)
     - 59.8 ps
     - 62.0 ps
   * - N closes (pfet)
     - 50.5 ps
     - 35.6 ps

So W_P - W_N moves by about 40 ps between ss_cold and ss_hot, while the gate input windows move together. The replica stage ahead of each buffer now carries the opposite drift. In the P driver the window opens through the replica's nfet pull-down (3.2 um), which slows at hot, and closes through its rail pfet (9.8 um), which slows at cold. In the N driver it opens through the replica's pfet pull-up (8.5 um) and closes through its rail nfet (2.3 um). Attempts on the chain, each on the extracted core of its variant:

#. The P replica's rail pfet from 11.65 to 9 um alone. N - P came to -3 ps at tt, +23 ps at ss_cold and -4.5 ps at ss_hot.
#. All four replica devices far weaker (nfets 2.5 and 2.6 um, pfets 8.5 and 9 um). The drift reversed to +10 ps at ss_cold and +19 ps at ss_hot.
#. The built sizes above. The tune bench gives width differences of 1.6 ps at tt, 3.7 ps at ss_cold, 9.0 ps at ss_hot, 13.3 ps at ff_cold and 1.7 ps at ff_hot on the nominal circuit.

The width_difference row (1.5 ps) stays pending with these figures. The polarities' amplitudes match within 0.8 to 6.5% at every corner.

The opening pfet's overlap sets the precursor at ss_cold
--------------------------------------------------------

Before the NOR's stack conducts, XG falls by a pfet threshold, and the opening pfet's gate overlap couples that fall into DRVP. At ss_cold the threshold is a large share of 1.62 V, so the dip ahead of the first lobe reached 10 to 13% of the peak, and the polarity of the lowest pulses read wrong. A wider opening pfet couples more, and a wider rail pfet adds drive without coupling. P pulse at ss_cold (chain, VCTRL 0.05 and 0.1 V):

.. list-table::
   :header-rows: 1

   * - Opening and rail pfet
     - Precursor
     - DRVP swing
   * - 110 and 130 um
     - 11.5 and 10.7%
     - 62 and 69%
   * - 91 and 130 um
     - 9.1 and 8.7%
     - 80 and 84%
   * - 75 and 130 um (built)
     - 8.4 and 8.0%
     - 75 and 79%
   * - 75 and 100 um
     - 10.6 and 9.7%
     - 58 and 64%

The rail pfet is written as two 65 um parts, because the PDK's own model bins stop at 100 um.

Job-sized gates put 20 ps between the zero crossings
-----------------------------------------------------

The N driver's nfet stack opens its window about 8 ps sooner than the P driver's pfet stack, and the lighter N gate input arrives about 8 ps earlier, so the centre of DRVN's window led DRVP's by 20 ps at tt (chain, VCTRL 0.9 V, against -3 ps on the third circuit). The N steering gates of the modulator now hold both N edges back, with a narrower switching pfet on XN (from 18 um) and a weaker pull-down on YN (from 7 um). Three trims were made on the chain at the 235 ps settings, each on the extracted core of its variant:

#. 10 and 4.2 um. The DRV window centres came within 3.0 ps at tt, but the model bench (``signoff sim signoff/lorimp.toml model``) placed the N monocycle 6.5 ps after the P monocycle at tt and 14.3 ps after it at ss_hot, and the line margin was 6.5 dB at tt and 0.4 dB at ss_hot. The model's centre is halfway between the outer 10% crossings, which sits about 4 ps later for the N pulse than its DRV window centre.
#. 11 and 5.5 um. The N window moved 12 ps at its close and 1.4 ps at its open, so the N pulse narrowed by 10 to 24 ps.
#. 12.25 and 4.5 um, which moves both N edges alike. The DRV window centres came 2.2 ps apart at tt, 9.8 and 2.8 ps at ss_cold and ss_hot, and 5.9 and 7.3 ps at ff_cold and ff_hot, and the DRV windows within 2 ps at every corner but ff_cold (7.5 ps). The tune bench then gave 210.2 ps for the shortest N pulse at ss_hot, just past the 210 ps row, so the YN pull-down went to 5 um, which closes the N window a little earlier at hot.

With 12.25 and 5 um (built) the model bench puts the two monocycles' centres within 3.3 ps of each other at tt, 4.6 ps at ss_hot and 8.4 ps at ss_cold on the nominal circuit, and the line margin is 12.65 dB at tt, 9.62 dB at ss_hot and 5.27 dB at ss_cold over the band settings and ten samples (``signoff sim signoff/lorimp.toml model --corner ...``). The N pulse sits early at cold and late at hot because of the gates' drift in the entry above, so spectral_lines stays pending at ss.

Those model runs were made on Magic's netlist, one corner at a time, at tt, ss_hot and ss_cold only. In the clean-clone CI run on the merged netlist, whose samples are new draws, the line margin is 13.87 dB at tt, 15.42 dB at ff_cold, 7.80 dB at ss_hot, 6.37 dB at ff_hot and 5.40 dB at ss_cold. At ff_hot the row misses on the nominal circuit already: the model puts the N monocycle 7 to 9 ps ahead of the P monocycle with 6.5 to 6.8% more amplitude, for 7.83 to 8.65 dB at the three band settings (that run's ``model/ff_hot/command.log``). spectral_lines stays pending at ss_cold, ss_hot and ff_hot.

At ff the DRV edges are only 40 to 47 ps against a 150 ps window, so OUT stays near zero between two separate lobes and its zero crossing wanders along that flat stretch. The tune bench's skew row, which reads that zero crossing, therefore shows tens of picoseconds at ff while the window centres are a few picoseconds apart. This is the same cause as the low spectral peak below. The skew rows stay pending.

Mismatch samples fall below the band at ss_hot
----------------------------------------------

The shortest pulse at ss_hot is 201.4 ps at VCTRL = 0, so the nominal 210 ps setting lies only 0.075 V above the bottom of the range. The mismatch samples run at the nominal settings, and the window of a sample moves as a whole with the mismatch of the edge pair: sample 8 gives 185.5 and 186.0 ps there and sample 2 199.4 and 195.5 ps (``signoff sim signoff/lorimp.toml tune --corner ss_hot --samples 10``). At 185 ps the N pulse has lost part of its swing, so the polarity mismatch is 17.8% in sample 8 and 13.4% in sample 2, against 4.2 to 9.9% in the other eight. The N steering's trims set the balance against the spectral lines:

#. 10 and 4.2 um. At most 8.7% over the samples at ss_hot and 6.7% at ff_hot, but 6.45 dB of line margin at tt and 0.38 dB at ss_hot.
#. 12.25 and 4.5 um. The shortest N pulse at ss_hot came to 210.2 ps, past duration_short.
#. 12.25 and 5 um (built). 12.65 dB of line margin at tt, and the polarity row missed in two samples at ss_hot.

Those samples were drawn on Magic's netlist, one threshold offset for each finger. In the clean-clone CI run on the merged netlist (see the entry on CI time) the samples are new draws, and three miss: 14.6% and 13.0% in samples 9 and 7 at ss_hot and 13.6% in sample 7 at ss_cold, against 0.5 to 6.8% at the other corners. In each of them the N pulse runs 10 to 20 ps shorter than the P pulse at the 210 ps setting (200.3 against 219.8 ps in sample 9 at ss_hot, 195.0 against 207.7 ps in sample 7 at ss_cold), so it comes down to the nominal short end and loses swing, as in the runs above.

A sample needs about 25 ps of range under the nominal 210 ps setting, so the short end at ss_hot must come down to about 185 ps. That takes faster gates at ss, or a band placed with each die's own setting. polarity_match_mismatch stays pending with these figures.

The edges of the fourth circuit
-------------------------------

``make edges CORNER=...`` (``signoff sim signoff/lorimp.toml edges``) was run at the five corners on the extracted core of the built circuit, one corner at a time. At VCTRL = 0 the bench ends in a failure at every corner, because neither DRV reaches 90% of its rail there (61 to 87%), so it prints no 10-90% DRV edge at that setting. Its figures were read from each run's ``post.log``.

.. list-table::
   :header-rows: 1

   * - Edge bench, extracted core
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - X, Y edges (ps), VCTRL 0
     - 73 / 94
     - 72 / 101
     - 99 / 124
     - 50 / 71
     - 75 / 82
   * - XP, YP edges (ps), VCTRL 0
     - 59 / 93
     - 63 / 136
     - 84 / 120
     - 43 / 75
     - 58 / 80
   * - XN, YN edges (ps), VCTRL 0
     - 115 / 71
     - 159 / 78
     - 152 / 94
     - 88 / 55
     - 100 / 77
   * - P gate XG, YG edges (ps), VCTRL 0
     - 69 / 86
     - 74 / 107
     - 91 / 110
     - 49 / 66
     - 70 / 80
   * - N gate XG, YG edges (ps), VCTRL 0
     - 94 / 71
     - 110 / 75
     - 112 / 97
     - 72 / 54
     - 86 / 73
   * - Former, P and N windows (ps), VCTRL 0
     - 31 / 68 / 58
     - 51 / 104 / 69
     - 42 / 91 / 80
     - 26 / 50 / 37
     - 22 / 51 / 57
   * - DRVP, DRVN swing (mV), VCTRL 0
     - 1409 / 1422
     - 1135 / 991
     - 1211 / 1115
     - 1576 / 1727
     - 1583 / 1731
   * - Precursor P, N (%), VCTRL 0
     - 4.2 / 6.8
     - 8.3 / 8.3
     - 4.6 / 7.4
     - 4.0 / 6.0
     - 3.2 / 6.0
   * - OUT after the falling CLK edge, P, N (%), VCTRL 0
     - 3.6 / 4.0
     - 4.1 / 6.4
     - 4.3 / 4.4
     - 2.8 / 3.6
     - 2.1 / 3.4
   * - Former, P and N windows (ps), VCTRL = VDD
     - 263 / 293 / 284
     - 496 / 533 / 495
     - 361 / 403 / 387
     - 214 / 231 / 222
     - 181 / 205 / 217
   * - DRVP rise, fall (ps), VCTRL = VDD
     - 71 / 52
     - 98 / 56
     - 100 / 71
     - 51 / 37
     - 58 / 53
   * - DRVN fall, rise (ps), VCTRL = VDD
     - 55 / 56
     - 70 / 76
     - 79 / 78
     - 37 / 42
     - 49 / 48
   * - DRVP rise against DRVN fall, DRVP fall against DRVN rise (%), VCTRL = VDD
     - 26.1 / 9.1
     - 33.7 / 29.6
     - 22.9 / 9.2
     - 31.4 / 12.3
     - 17.6 / 11.6
   * - Precursor P, N (%), VCTRL = VDD
     - 3.0 / 5.1
     - 5.3 / 4.3
     - 3.3 / 5.0
     - 2.7 / 4.9
     - 3.0 / 5.1
   * - OUT after the falling CLK edge, P, N (%), VCTRL = VDD
     - 2.8 / 2.5
     - 2.6 / 4.7
     - 3.4 / 2.8
     - 2.0 / 2.5
     - 2.1 / 2.6
   * - Edges of the four gate inputs, largest (ps), VCTRL = VDD
     - 147
     - 198
     - 194
     - 114
     - 124

The XN rise is the slowest edge of the path (115 ps at tt, 159 ps at ss_cold), because the N steering's switching pfet was cut from 18 to 12.25 um to bring the two pulses' zero crossings together (the entry above on the skew). Y, YP and the gate inputs also miss the 75 ps budget at tt and 100 ps at ss_cold in places, and the former's window at VCTRL = 0 grows 1.64 times from tt to ss_cold, against 1.5. DRVP's rise stays 18 to 34% slower than DRVN's fall at VCTRL = VDD, because the stacked pfets of the NOR carry its rise and the stacked nfets of the NAND its fall, and their ratio moves from 0.23 at ss_cold to 0.53 at ff_hot. These budgets stand in ``signoff/pending``.

The long end had no margin at ff_hot
------------------------------------

The longest pulse at ff_hot was 261.4 ps. The delay cell's capacitor went from 9 to 12.6 um2, and its switch from one 2.75 um device to four 0.7 um instances. A narrow switch charges little of the capacitor within the edge at low VCTRL and most of it near VDD, so the long end grows while the short end at ss stays in place. The tune bench gives 313.7 ps at ff_hot and 308.1 ps at ff_cold.

The header's hand-over snapped the rails at ff_cold
---------------------------------------------------

The main switches' gate was pulled down by a stack gated by VDDP and VDDN, which grows stronger as the rails rise, so the hand-over fed itself. On the wake bench at ff_cold the soft-start switches brought the rails to about 1.0 to 1.3 V, and the rails then went from 1.26 to 1.96 V in about 0.7 ns as the gate passed 1 V, 1.36 V/ns at the fastest 100 ps (``signoff sim signoff/lorimp.toml wake --corner ff_cold``). DRVN follows VDDN up through its clamped NAND, and a faster ramp puts a lobe on OUT. A stronger soft-start, a resistor in series with the rail-gated stack, or resistors on the soft-start switches each kept the fast hand-over, missed the 15 ns settling at ss_cold, or raised the first rise above 1 V/ns. The rail-gated stack cannot stay, because at ss_cold the rails stall near 1.05 V, too close to the nfet threshold.

An nfet now follows EN into a 4.3 kohm poly resistor (res_high_po), so the gate falls at a rate that the rails do not set. A resistor alone left a slow tail on the gate, and the first pulse at ss_cold came out 6.8% longer than the settled one, so a small replica of the switches latches once the gate is well past their threshold and a 4 um nfet empties the gate. The latch's reference is turned off once it trips, so it draws nothing while EN is high. The wake bench gives 0.67 V/ns at ff_cold and 0.45 V/ns at tt, the rails settle within 1% 12.6 ns after EN at ss_cold, and the standby current at ff_hot stays at 0.157 uA. These header runs were made on the third revision's drivers, before the last trims of the steering. On the built circuit, in the clean-clone CI run, the wake bench gives 0.64 V/ns at ff_cold and 0.65 V/ns at ff_hot, a first-pulse duration error of at most 1.65% (ss_cold), and the standby current at ff_hot is 0.156 uA.

Unbinned widths stopped the PDK's own library
---------------------------------------------

The kit's standard ngspice library bins nfet_03v3_nvt at l = 0.5 um only at 0.42, 0.7, 1, 4 and 10 um, and pfet_01v8 up to 100 um, and stops on any other size with "could not find a valid modelname". Every native switch is now 0.7, 1, 4 or 10 um, one instance each, and the NOR's 130 um rail pfet is two parts. ``make kit-library`` runs the energy bench on the schematic at tt through ``sky130A/libs.tech/ngspice/sky130.lib.spice`` and gives 6.92 pJ (run on the built circuit). The two model sets differ in the native switch, which conducts later in the kit's library: at tt and VCTRL = VDD the delay cell's delta is about 102 ps there against 140 ps with the project's models, so a user of the kit's library sees the band at a higher VCTRL.

Every finger as a device took CI past 30 minutes
------------------------------------------------

Magic extracts each finger of a wide transistor as a device of its own, so the extracted core held 357 transistors, and every transient of the whole transmitter spent most of its time evaluating them. In a clean-clone run of ``.ci/run`` on 8 cores the nominal tune bench took 17 to 19 minutes a corner, each mismatch sample 2 to 5 minutes (175 s on average over 46 samples) and the bpsk bench about 14 minutes a corner. The run had spent 46 minutes and was still in the model bench when it was stopped, so it has no report.

Two causes held the time. Fingers that share all four nets, the model, W, L and the diffusion of each side are one device several times over, and the header's schematic wrote its three switches and two capacitor arrays as 103 separate instances of 20 um fingers and 30 um squares. ``make netlist`` now writes Magic's netlist again with each such set as one instance with ``m = k``, which multiplies its current and charge, and ``mult = k``, which the kit's models use to scale the threshold mismatch as 1/sqrt(l*w*mult), as the kit's own schematic symbols do (``lorimp/merge.py``, 357 fingers as 204 devices). signoff simulates that netlist in every row (``extracted`` in ``signoff/lorimp.toml``), after matching it to the schematic, and DRC and LVS of the drawn core still run on the layout in ``signoff/tx_core.toml``. The header now writes each switch and array as one instance with ``m`` and ``mult`` in the same way, which left its design bench's figures the same to six digits (``python3 -m lorimp.run_deck benches/design/power_header.sp --corner tt``). Every ngspice run also uses the KLU solver. signoff writes that option on the corner header's seed line, which the model bench's mismatch samples rewrite, and the first run with it failed at every corner because the bench's pattern for that line allowed nothing after the seed; the pattern now keeps the rest of the line (``tests/test_benches.py``). For a nominal run the merged netlist is the same circuit: the tune bench at tt took 5.0 minutes against 19.2 and gave the same figures within 0.12 ps of skew and 0.06 mV (``signoff sim signoff/lorimp.toml tune --corner tt --samples 0``), and the energy bench gave 8.7423 pJ in both (``signoff sim signoff/lorimp.toml energy --corner tt``), each run on the extracted core. On one tune setting KLU and the default Sparse solver agreed within 0.007 ps (a deck edited from the tune bench's, not kept). The second cause was the time-point grid. The PWL breakpoints every 5 ps that resolve each pulse make ngspice cut its step to a tenth after each one, so a measured window held about 0.9 ps per point, four times the grid. With breakpoints every 7.5 ps the saved points of one tune setting at tt (VCTRL = 0.75 V) lie at most 4.2 ps apart, under the 5 ps that ``lorimp/measure.py`` accepts, with 31% fewer points in the windows. Its figures moved by at most 0.03 ps in duration and zero crossing and 0.17 mV in amplitude against the 5 ps grid, and halving the grid to 2.5 ps moved them by 0.04 ps and 0.29 mV (decks edited from the tune bench's on the merged core, not kept).

A mismatch sample draws one threshold offset for each merged set, with the spread of the set's mean, in place of one for each finger. That is the same distribution to first order, but each sample is a new draw, so the mismatch figures of this circuit moved from the run before the merge.

With these three changes a clean-clone run of ``.ci/run`` (empty HOME, 8 cores) on this circuit and its benches took 24.2 minutes (1453 s): the unit tests, the layout and the netlist under a minute, signoff's spec rows of ``signoff/lorimp.toml`` 17.7 minutes, its two planted faults 2.9 minutes, and ``signoff/tx_core.toml`` (DRC, LVS and the core bench) about 3.5 minutes. An earlier run of the same code took 25.6 minutes and gave the same figures. The longest single runs, read from the file times of that run's folders, were the model bench at ff_cold (6.9 minutes), the jitter bench at ff_cold (4.9 minutes, where the operating point of each stage needs true gmin stepping) and the nominal tune bench at ss_cold and at tt (4.9 and 4.4 minutes). The 50 tune samples took 40 core-minutes, under a minute each, and every bench does the same work whether its settings pass or fail.

The energy is over the 8 pJ budget
----------------------------------

The job-sized gates cost charge: the energy bench gives 8.66 pJ at tt on the extracted core with the gates of the previous entries (``signoff sim signoff/lorimp.toml energy --corner tt``), against 7.87 pJ before. With a separate source for each rail of the extracted core (tt, VCTRL = VDD, alternating data, a deck not kept in the project) the core draws 3.03 pJ from VDDV, 3.08 pJ from VDDP and 2.64 pJ from VDDN per average pulse. ``make sizes`` puts the largest terms in the P driver's YG (0.57 pJ), DRVN and DRVP (0.34 and 0.30 pJ) and the P stack's middle node (0.23 pJ). Attempts to find the charge elsewhere:

#. The NOR's rail pfet at 100 um in place of 130 um. It saved YG charge, but the P pulse at ss_cold was a runt up to 0.1 V with a 10.6% precursor (chain), which loses duration_short.
#. The N steering's switching pfet from 18 to 10 um and its YN pull-down from 7 to 4.2 um, which the skew needed anyway and which take gate charge off XD and YD.
#. A smaller tuned capacitor in the delay cell (13 to 12.6 um2) for the long end.

On the built circuit the energy bench gives 8.74 pJ (``signoff sim signoff/lorimp.toml energy --corner tt``, extracted core). ``make sizes`` on the same extraction sums 7.78 pJ, of which 1.46 pJ is the extracted wiring of the switched nodes (0.56 pJ common, 0.49 pJ in the P path and 0.41 pJ in the N path, each branch weighted by how often it fires). The largest wiring terms are the stack's middle node of the NOR (45 fF) and the four routes from the modulator to the drivers (37 to 41 fF each). The other 0.96 pJ is crowbar current through the slow gate inputs and the stacks' inner nodes, which the sum leaves out. The wiring of the five select nets, which move with DATA at every pulse on this bench's alternating data, carries 0.17 pJ of the 1.46 pJ (extracted capacitance of each net times VDD squared and the share of pulses that move it, a sum not kept in the project). None of these terms alone holds the 0.74 pJ that the budget needs, and the largest ones are the gate inputs that the short end at ss needs.

The specification's energy row (12 pJ) is met. energy_budget stays pending with its figure, because every row of the specification that the gates hold comes first.

Slow edges set the window at ss
-------------------------------

The second circuit's extracted core had X and Y edges of 145 and 191 ps at tt and 165 and 264 ps at ss_cold, because each delay cell's 3 um pull-up drove a 16 um inverter straight into the modulator. Its window at VCTRL = 0 grew from 26 ps at tt to 65 ps at ss_cold, 2.5 times, where a fan-out-of-four chain slows 1.36 times, and the shortest pulse at ss_cold was 322 ps. Each delay cell now drives a 1 and 3 um inverter, and a fan-out-2 taper sharpens the edge before the modulator. The third circuit's edge bench gives the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Edge bench, extracted core
     - tt
     - ss_cold
   * - X, Y edges at VCTRL = 0
     - 75 and 101 ps
     - 72 and 110 ps
   * - XP, YP edges
     - 61 and 86 ps
     - 64 and 128 ps
   * - XN, YN edges
     - 92 and 59 ps
     - 128 and 65 ps
   * - P gate inputs XG, YG
     - 65 and 80 ps
     - 72 and 102 ps
   * - N gate inputs XG, YG
     - 77 and 69 ps
     - 103 and 73 ps
   * - Window at the former, VCTRL = 0 and VDD
     - 41.5 and 225 ps
     - 64.5 and 401 ps
   * - Windows at the P and N gates, VCTRL = 0
     - 58.3 and 50.1 ps
     - 86.6 and 73.4 ps
   * - DRVP and DRVN swing, VCTRL = 0
     - 885 and 646 mV
     - 527 and 595 mV
   * - DRVP and DRVN swing, VCTRL = VDD
     - 1826 and 1835 mV
     - 1668 and 1675 mV

``make edges CORNER=tt`` and ``make edges CORNER=ss_cold`` made them. The former's window at VCTRL = 0 now grows 1.55 times from tt to ss_cold, and the gate windows 1.47 and 1.49 times, against 2.5 before. Y, YP and XN still miss the 75 ps budget at tt and 100 ps at ss_cold, because each drives about 18 to 38 fF of wiring from a stage sized for the energy budget, and the drivers' tuned rising inputs pass 100 ps at ss_cold because the native switch conducts a little at VCTRL = 0. At VCTRL = 0 the gates give runts of 0.5 to 0.9 V, and the first full pulse of both polarities comes at 0.45 V of the tune bench's sweep at tt.

The window at VCTRL = 0 came from the wiring
--------------------------------------------

On the schematic a three-inverter delay stage gave a 72 ps window at the former at tt. The extracted core adds 25 ps to it, because the tunable path has three more stages and their wiring than the reference path, and a 75 ps window then gave a 221 ps P pulse at VCTRL = 0 at tt (chain, extracted core). The delay stage is now one inverter, which leaves 43 ps at the former at tt on the extracted core. The wiring of each modulator output is about 38 fF, against 12 fF of driver input, so the steering gates were sized on the extracted core: the edges that open and close the windows have 14 to 28 um devices, and the edges of the falling CLK edge keep small ones.

Replica gates and a large output gate took the energy
-----------------------------------------------------

The second circuit spent 11.83 pJ a pulse at VCTRL = VDD on the extracted core. Its replica gates were as large as the output gates and its series stacks were 60 um. The first tuned stage of each path is now a sixth of the second in every device, and it drives a replica of the output gate at a sixth. Both tuned stages then see the same relative load and input slope, so the tuned delay still cancels in the window, and the replica is the stage that restores the edge for the buffer. The output gates went from 90 and 28 um to 70 and 22 um, and the splitters from 3 and 9 um to 2 and 6 um, when the extracted core gave 9.9 pJ. The energy bench now gives 7.87 pJ on the extracted core at tt (clean-clone CI run). With a separate source for each rail of the extracted core at tt and VCTRL = VDD, the core draws 3.03 pJ from VDDV, 2.51 pJ from VDDP and 2.41 pJ from VDDN per average pulse, and 6.71 pJ in all at VCTRL = 0 (a deck of the core on three supplies, not kept in the project). ``make sizes`` sums the same energy node by node from the device sizes and the extracted wiring and gives 7.38 pJ. The difference is crowbar current and the internal nodes of the stacks.

The short end is not reached at ss
----------------------------------

The shortest pulse of both polarities at ss is set by the window that the output gate needs for a full pulse, not by the edges. The edge bench on the extracted core at ss_cold shows it: at VCTRL = 0 the gate windows are 86.6 and 73.4 ps and every gate input edge is 72 to 103 ps, yet DRVP and DRVN swing only 527 and 595 mV, and the tune bench finds the first full pulse of both polarities at 0.405 V, at 263 and 298 ps. Below that window the gate gives a runt, and the feedthrough of its inputs through the gate's overlap capacitance puts a precursor above 10% of the runt's peak, so the polarity reads wrong. At ss_cold the NOR's stacked pfets are weaker against its nfets than the NAND's stacked nfets against its pfets, so the P pulse turns into a runt first and the N pulse is the longer one. These attempts were run on the chain:

#. The output gate of the bare stage, 120 um stacked and 44 um, with a three-inverter delay stage. The shortest pulse at ss_cold was 247 and 243 ps at VCTRL = 0 (schematic), and the energy 9.66 pJ at tt.
#. The same gate with a one-inverter delay stage. Both polarities are full only from VCTRL = 0.3 V at ss_cold, at 229 and 223 ps (schematic).
#. A 90 and 28 um gate with the first tuned stage and replica at a quarter in place of a sixth. The shortest pulse at ss_cold was 226 and 237 ps (schematic) for 0.36 pJ more.
#. Neutralizing capacitors of 3 um2 from the buffer outputs to DRVP and DRVN, to cancel the feedthrough. The N pulse was lost at tt up to VCTRL = 0.2 V, and both were lost at ss_cold up to 0.3 V (schematic).

None of them gave 210 ps at ss. The probes of the third circuit then showed that the balance between the polarities, not the gate's size, set the short end, because the rest-hold devices were as large as the working ones. The fourth circuit's gates are sized by their jobs and meet the row at every corner (the first entry above).

A stiff core rail shortened the P pulse
---------------------------------------

The steering was trimmed for equal widths when VDDV sat behind a 30 um switch with 7 pF. That rail drooped at every clock edge, which slowed the YP rise that closes the P window and the XN rise that opens the N window, both drawn from VDDV. With the 280 um switch and no MIM behind it, the P pulse came out 13 to 16 ps shorter than the N pulse at tt (chain, extracted core, VCTRL 0.675 and 0.9 V). Doubling the VDDP switch or adding the old MIM behind the switches changed it by under 3 ps, while doubling the VDDV switch made it 17 to 20 ps. The YP pull-up went from 14 to 10.3 um, which leaves 0.4 to 1.0 ps of width difference and 0.6 to 3.1 ps of skew at tt on the same chain.

The 260 ps pulse peaks under 3.1 GHz at tt and ff
--------------------------------------------------

The band search on the extracted core puts the spectral peak of the 260 ps pulse at 3.05 and 3.23 GHz (P and N) at tt, 2.86 and 2.82 GHz at ff_cold and 2.91 and 3.13 GHz at ff_hot (``make band``). The peak times the duration is about 0.79 at tt and 0.74 at ff_cold, where 0.81 is needed, because the tuned stages slow the gate inputs less than the window grows. Three attempts on the chain (extracted core of each variant, tt and ff_cold near 260 ps):

#. Tuned capacitors of the second stages from 7.3 to 11.6 um2, switches from 6 to 7.5 um, the first stages in proportion. 3.07 and 3.20 GHz at 260 and 262 ps at tt, 2.83 and 2.75 GHz at 260 and 271 ps at ff_cold, so no gain, for about 0.2 pJ more.
#. The tunable delay cell's capacitor from 9 to 6.3 um2, so that the band moves up the VCTRL range where the drivers' capacitors load more of the swing. The product rose to 0.81 at tt and 0.76 at ff_cold, but the longest pulse at ff_cold fell to about 240 ps, under the 260 ps row.
#. Coupling capacitors of 9 by 9 um in place of 8 by 8 um. The product was 0.81 at tt and 0.75 at ff_cold.

spectral_peak_low stays pending with its figures.

A strong Y pull-down let the N gate fire on the falling CLK edge
----------------------------------------------------------------

With a 5 um pull-down on Y, Y fell only one stage after X rose on the falling CLK edge, and the N steering's 3 um pull-down on XN is slow there. On the output_driver bench (schematic, tt) YG of the N driver then rose up to 27.8 ps before XG fell at the lowest VCTRL settings, and the P driver's order was -0.8 ps, so both gates overlapped their inputs on the falling edge. A 1 um pull-down on Y delays its fall, which opens and closes no window, and the order is now at least 102 ps over the sweep on the same bench.

The model bench ran past its time-out at ss
-------------------------------------------

The band record was written before the pull-down of Y went from 5 to 1 um, which narrowed every window by a few picoseconds. At ss_cold and ss_hot the recorded settings then lay just under the first full pulse, and the model bench stepped VCTRL up for most of its samples. In the clean-clone CI run it had not finished after its 20 minutes at either corner, so model_agreement and spectral_lines gave no value there. ``make band`` renewed the record, but at ss the search itself settles on the first full pulse, so the model's own transient still misses it at some settings and steps up (run on its own at ss_cold and ss_hot after the renewal). The bench's time-out is now 60 minutes.

A wake from empty rails fired a lobe
------------------------------------

With the decoupling ahead of the header, the rails filled in under a nanosecond, and the bpsk bench from empty rails found a lobe of 60.5 mV, 36% of the settled peak, 2 ns after EN rose (extracted core at tt). Every driver node starts at 0 and rises with its rail, and a stage fed by another stage that is still rising cannot hold its clamp, so the output gates pass part of the rail step to OUT. A slower gate drive alone moved the lobe to 14 and 24 mV at tt and ss_cold, because at ss_cold the logic resolves suddenly near 1.1 V of rail, and it left the main switches half on at the first pulse (duration error 117% at ss_hot). Small soft-start switches now fill the rails over 3 to 8 ns, and a stack gated by VDDP and VDDN pulls the main switches' gate down only once both driver rails are up, so the hand-over tracks the corner. The lobe before the first edge is then 3.4 to 8.7 mV at the five corners, and the main switches are nearly fully on at the first pulse (a 45 ns wake deck from the bpsk bench, extracted core).

The switch gates charge at the wake, not at EN's fall
-----------------------------------------------------

The gate capacitance of a header switch lies between its gate and its channel and well, which sit on VDD. When EN rises and the gate is pulled down, VDD supplies that charge, and EN's fall then takes almost nothing (0.19 pJ at tt on the header's design bench). The burst bench therefore integrates the supply current over the whole EN cycle, and the cost of the switches shows up in the wake.

A scaled first tuned stage unbalanced the two polarities
---------------------------------------------------------

Each driver path passes one tuned rising and one tuned falling edge, so the tuned delay cancels in the window only if both tuned stages shift their edges alike. The first cut scaled the first tuned stage down by 3.4 from the second and fed it straight from the modulator. On the chain at tt (VCTRL 0.45, 0.9 and 1.35 V) W_P - W_N at the output gate inputs went from +5 ps to +86 and +150 ps. A stronger first stage (8 um switch) moved it to -47, +62 and +89 ps, because the first stage dominates at low VCTRL and the second at high VCTRL. The cause is that the second stage is driven by the first stage's slow tuned edge, while the first is driven by a sharp one, so the two cross their next stage's threshold at different points of the tuned part of the swing.

The fix makes both tuned stages the same size and gives them the same conditions. A buffer pair restores a sharp edge between them, and the first stage drives a replica of the output gate (a NOR or NAND with its second input held on). The duration difference at OUT is then nearly constant over VCTRL (19 to 23 ps from 0 to 1.8 V on the chain at tt), and that offset was trimmed in the modulator.

An idle branch leaked edges to OUT
----------------------------------

The steering NAND and NOR first had the edge input next to their output. In the idle branch the select device was off, but charge sharing through the switching edge device still dipped XP, and the kick reached DRVP through the output NOR's large devices. ``benches/design/bpsk_modulator.sp`` showed OUT moving 12.9 mV when DATA rose in the high half of the clock. The select device now sits next to the output and the rest clamps are 3 um (P) and 1.5 um (N), which brought it to 8.5 mV (tt, same bench). That is still over the 5 mV budget but under the 10% of the settled peak that the bpsk bench counts as a lobe.

Switched capacitors tune the DRV edges only weakly
--------------------------------------------------

The native switch loads a node only below VCTRL less its threshold, and its body effect and thick oxide give it several hundred ohms at 12 um. Its time constant with the capacitor is longer than the edge, so the capacitor is only partly charged within the edge. On the whole chain at tt (VCTRL = 1.2 V) a 0.42 um switch with 1 um2 gave DRV edges of 105 and 52 ps, and a 24 um switch with 81 um2 gave 120 and 86 ps, while W was 250 ps in both. Durations in the band then rise faster than the edges, and the spectral peak of the 260 ps pulse sits at 2.91 GHz at tt on the extracted core (``signoff run``), against 3.1 GHz. Three changes were tried on the chain at tt, each with the product of spectral peak and duration at about 250 ps:

#. A 12 um native switch with a 30 um2 capacitor in every tuned stage gave 0.79 and 0.83 (P and N).
#. A 16 um switch with 30 um2 on larger tuned stages (14 and 36 um) gave 0.79 and 0.80.
#. Thin-oxide nfet_01v8_lvt switches (8 um with 25 um2, and 16 um with 36 um2) gave 0.78 and 0.82 both times, with no tuning below about 0.5 V.

The product has to reach about 0.81 at 260 ps. The row spectral_peak_low is pending with its best figure.

Extraction lengthened the shortest pulse
----------------------------------------

The extracted core carries about 1.05 pF of wiring, 20 fF on each tuned node and about 37 fF on each driver input, against 2 to 3 fF of estimated wire load on the schematic. On the tune bench at tt the shortest pulse grew from 200 and 217 ps (schematic, P and N) to 235 and 229 ps (extracted core), past the 210 ps row. The impulse former's last pull-up was widened from 5 to 10 um, which narrows the window at VCTRL = 0. The extracted core then gives 177 and 167 ps at tt, and both polarities stay valid there, while on the schematic a 5.5 um pull-up already gave the N pulse the wrong polarity.

A single row made the drivers' inputs unequal
---------------------------------------------

The first drawing placed the whole core in one row 311 um long. Its longest tracks (VCTRL 288 um, YN 208 um) left XP and YP at 18.5 and 33.5 fF of wiring. The core is now folded into three rows, with each X and Y pair length-matched, which brings XP and YP to 37.7 and 38.2 fF (C-only extraction). The total wiring stayed near 1.05 pF, because each driver's input pair must reach both ends of the driver.

The extracted core slowed the tune bench
----------------------------------------

Magic extracts every 5 um finger as a device, so the extracted core has 435 transistors against about 120 in the schematic, and one VCTRL setting of the tune bench took 67 s at tt. The time-point grid now covers only the two measured pulses of each setting, and the maximum step outside them is 500 ps, which gives 32 s with every figure within 0.2 ps and 0.2 mV of the 50 ps run. Halving the maximum step to 250 ps moved no duration by more than 0.01 ps and no amplitude by more than 0.03 mV (the same kind of edited deck, extracted core at tt, VCTRL = 0.45 V). Fingers of up to 10 um would halve the device count again, but the taller rows added 48 ps of delay and 10 ps of duration at tt, so 5 um fingers are kept.

A search for every mismatch sample took CI past an hour
--------------------------------------------------------

On the extracted core each VCTRL setting takes about 40 s at tt, and the search for 210, 235 and 260 ps took 5 to 7 minutes a sample. Fifty samples at five corners put the whole run near 75 minutes on 6 cores. A mismatch sample now measures its pulses at the three settings that the nominal circuit gave at the same corner (``lorimp/band_settings.toml``, written by ``make band``), which takes about 2 minutes. The nominal tune run prints ``band_drift_mv``, how far its own search lands from the record, so a stale record shows. ``make tune-samples`` keeps the full search for every sample. Its figures at tt, from the full search on the extracted core, were:

.. list-table::
   :header-rows: 1

   * - Figure over the ten samples at tt
     - Range
   * - Polarity mismatch
     - 3.1 to 4.5%
   * - Width difference
     - 4.2 to 31 ps
   * - Skew
     - 2.6 to 17.4 ps
   * - Band miss
     - 0.57 to 0.93 ps
   * - Lowest spectral peak
     - 2.82 to 3.02 GHz

The other corners' samples were not run with the full search.

Unresolved pulses and repeated time points
------------------------------------------

``.options trtol=1 reltol=1e-4`` with a 50 ps maximum step still left saved points up to 9 ps apart inside a pulse at tt and 16 ps on long pulses at ss, which ``lorimp/measure.py`` refuses (more than 5 ps). A PWL source whose breakpoints fall every 5 ps from 0.2 to 3 ns after each rising CLK edge forces the points, for about 35% more run time. Halving the maximum step to 25 ps moved durations by at most 0.02 ps, amplitudes by 0.05 mV and zero crossings by 0.19 ps. That run was ``ngspice -b`` on the tune bench's deck as ``signoff sim signoff/lorimp.toml tune --corner tt`` writes it, for VCTRL of 1.0, 1.3 and 1.6 V on the schematic, with only the tran maximum step edited. With the forced points, wrdata's default six digits printed some neighbouring times as equal, and the trace reader refused the trace. The decks now set ``numdgt`` to 12.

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

Minimum-size splitters spread the polarities with mismatch
----------------------------------------------------------

The model bench first gave 7.4 to 7.9 dB of line margin on the nominal circuit at tt and 1.7 dB over its ten mismatch samples (extracted core, ``signoff sim signoff/lorimp.toml model --corner tt``), against the 10 dB row. The samples spread W_P - W_N by about 10 ps rms. A 10 dB margin at 5 GHz needs the skew and the width difference within about 3 ps in every sample, because the line ratio is about 10·(ε² + tan²(πfτ) + [sin(πfδ)/(2·sin(πfW))]²).

The cause was found by giving the kit's mismatch to one group of devices at a time (the bench's own deck with renamed copies of the kit's transistor models, VCTRL 0.45 V, seeds 1 to 10):

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - W_P - W_N, rms
     - Skew, rms
   * - native switches of the drivers
     - 0.22 ps
     - 0.15 ps
   * - bpsk_modulator
     - 8.77 ps
     - 7.05 ps
   * - drivers without their switches
     - 1.75 ps
     - 0.65 ps
   * - receiver, delay cells and impulse former
     - 1.00 ps
     - 0.20 ps

The native switches contribute little, because the tuned delays of each path cancel in the window. The phase splitters were 1 um n and 3 um p, and each carries the edges of one branch only, so its threshold mismatch goes straight into the window of that branch. Shifting each modulator device by its own sigma put 6.7 ps on W_P - W_N from the YB pull-down alone. Three attempts followed, each on the extracted core at tt (``signoff sim`` of the tune, model, energy and bpsk benches). The margins quoted for them were taken with the zero-crossing reference that the model used then, which the next note shows to be optimistic:

#. Splitters at 4 um n and 12 um p. The sample spread fell to 2.4 ps for W_P - W_N and 1.2 ps for the skew, but the nominal skew moved to about -9.5 ps and the margin was 4.6 dB.
#. The P steering trimmed on the extracted core as well, with its XB stack from 8 to 6.5 um and the YP pull-up from 14 to 12.15 um, because the finger count moves the edges through the wiring. Skew 2.2 ps, width difference 2.7 ps, margin 13.3 dB, 11.76 pJ.
#. The two pull-downs that close the windows (YB and YN) at 8 um, and the YP pull-up retrimmed to 11.7 um. Skew 2.2 ps, width difference 1.7 ps, margin 16.2 dB over the ten samples (20.8 to 23.7 dB on the nominal circuit), 11.83 pJ, no bit errors.

The third is built. With the model's final reference it gives 8.1 dB at tt in the worst sample, 11.6 and 15.3 dB at ff and -5.0 dB at ss_cold (``signoff run``), so spectral_lines stays pending. It costs 0.38 pJ of energy and moves the band at tt from 0.29 to 0.58 V up to about 0.59 to 0.78 V. It also shortens every window, so the shortest settings now fall under the propagation limit: at tt VCTRL up to about 0.23 V gives no full pulse of both polarities, and at ff_cold VCTRL = 0 does not either. The shortest full pulse (duration_short) is unchanged in kind and still meets the row at tt and ff. The skew and width rows of 1.5 ps are still missed, and at ff_cold the N pulse of the 260 ps setting has a shelf of 3 to 5 mV near zero between its lobes, which moves its measured zero crossing by about 35 ps.

The monocycle's reference time sets the line margin
----------------------------------------------------

After the splitters were widened, the remaining difference between the polarities lies partly in the shape of their lobes, which a monocycle cannot carry. The line margin of the model then depends on where each monocycle is placed. The 30 transistor pulses of the ten tt samples at the three band settings (tune bench traces of the extracted core) were transformed directly, and the margin 10·log(|P+ - P-|²/(10·|P+ + P-|²)) over 3.1 to 5 GHz was compared with the model's for four references:

.. list-table::
   :header-rows: 1

   * - Reference of each monocycle
     - Model against direct transform
   * - halfway between the outer 10% crossings
     - 3 dB lower on average, at most 0.8 dB higher
   * - zero crossing between the lobes
     - 5 dB higher on average
   * - phase slope of the pulse's own spectrum in the band
     - 6 dB higher on average, up to 19.6 dB higher
   * - energy centroid or midpoint of the lobe peaks
     - scattered by up to 12 dB either way

The direct transform gives 9.2 to 19.5 dB over those pulses. The model uses the outer crossings, which are also the edge times that the duration is measured from, because it is the only reference that does not overstate the margin. The model's margin is therefore a conservative figure, and the spectral_lines row is missed at tt with it.

A least-squares monocycle overstated the duration
--------------------------------------------------

The model first fitted a, A and t0 of the monocycle to the shaped driver pulse by least squares over the whole 4 ns window. The real pulse has a lobe tail that the Gaussian lacks, so the fit widened the monocycle to cover it. At tt on the extracted core (``python3 -m lorimp.benches.model --extracted ...`` at the three band settings) the model gave 243, 291 and 341 ps for the positive pulse against 214, 241 and 268 ps from the transistors, an error of 14 to 27% against the 8% row. The shaped pulse itself was within 1.5 ps of the transistor pulse, so the shaper's transfer function was not at fault. The monocycle is now matched to the shaped pulse's own duration, peak-to-peak and zero crossing, which are the figures that the specification names. The same run then gives a duration error of 0.5 to 0.7%.

Block bench figures
-------------------

Each block bench runs one block with its next stage as load, on the schematic at tt (``make design CORNER=tt``, run on the fourth circuit; the make target stops at the output_driver bench's failure, so the last three benches were run one by one with ``python3 -m lorimp.run_deck benches/design/NAME.sp --corner tt``). The drawn blocks carry no wire-load estimates, so these figures are faster than the extracted core's. Budgets come from the block table of the plan.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt
     - Budget
   * - delay_cell
     - Delta from 0 to 144.7 ps over 13 VCTRL settings, smallest step 2.6 ps. VCTRL kickback 6.5 mV through 10 kohm with 9 pF of decoupling.
     - kickback over 5 mV
   * - impulse_former
     - W from 17.8 to 223.5 ps, X and Y edges up to 54.7 ps. On the falling CLK edge Y falls at least 113.7 ps after X rises.
     - met
   * - bpsk_modulator
     - Skew between the branches up to 15.5 ps on this bench's load, because the steering is trimmed for the whole chain on the extracted core. OUT moves up to 8.9 mV when DATA changes in the high half of the clock.
     - skew over 1 ps, movement over 5 mV
   * - output_driver
     - Duration 123.7 to 360.7 ps, at least 271 mV peak to peak. At VCTRL = 0, 0.225 and 0.45 V the DRV edges of at least one driver do not reach 90% of the supply, so 5 window measures find no edge there and the bench ends in a failure. Where the edges are full, DRVP's rise and DRVN's fall differ by 23.9 to 30.8%, DRVP's fall and DRVN's rise by 0.8 to 5.4%. Falling-edge order at least 141.4 ps. At most 3.56 pJ a pulse in the drivers.
     - edge match over 5%, runts at the bottom of VCTRL
   * - pulse_shaper
     - Third lobe at most 2.3% of peak at both ends of the band.
     - met
   * - power_header
     - Rails within 1% 8.0 ns after EN, droop 2.4% through the switch alone, 10.7 pJ for a whole EN cycle with the bench's stand-in core, rails rising at 0.41 V/ns at most.
     - met
