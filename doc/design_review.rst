Design review findings
======================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification later found two cases in the controller's pin behaviour (findings 8 and 9). The
first whole circuit was then read as netlists and traces and run with mismatch on, which gave
findings 10 to 14. A review of the plan for the drawn core, the model and the controller's
sign-off gave findings 15 to 19. A review of the specification as built, with every part in
place, gave findings 20 to 23. A review of the stage-1 bias under mismatch and of the trim's
reach at the end corners gave findings 24 to 28, and a review of the trim's own error gave
findings 29 to 32. The table keeps each finding with its failing
case, its severity, the fix and the run that covers it. Results name the run that produced them,
and come from the extracted core unless the result says otherwise. "The sign-off run of
a1dfb15" is ``signoff run signoff/lna_core.toml`` and ``signoff run signoff/nemtrim.toml`` on a
fresh clone of commit a1dfb15 after ``make all`` (2026-12-24), both SIGNOFF PASS, and "the
sign-off run of 4110e8c" is the same pair of runs made by .ci/run on a fresh clone of 4110e8c
(2026-12-24, CI=true, empty HOME), both SIGNOFF PASS. A failing case
quotes the circuits on which it was found; the circuits and the layout of a1dfb15 are those of
every result that names no other commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - A current DAC on one stage-2 device spans only 3.1 to 3.7 dB, because gm grows as I^0.5 to
       I^0.6 at gm/Id of 4 to 10. The spread of 4.5 dB or more then misses gain_high at ss_hot
       and ss_cold.
     - serious
     - Stage 2 is a base of identical unit slices plus code more at constant current density,
       switched at their own cascodes, so gain follows the count of slices at every inversion
       level. The base was 30 slices, and is 32 since finding 13: gain follows 32 + code.
     - dac bench at every corner (dac_step, dac_span, untrimmed_gain)
     - dac bench at the five corners on the extracted core (the sign-off run of a1dfb15): largest step 0.260 to 0.263 dB, span 5.80 to 5.89 dB, midscale gain 13.02 dB (ss_hot) to 17.70 dB (ff_cold), a spread of 4.68 dB.
   * - 2
     - res_high_po sets part of Z1 and the output termination, so the poly corner moves the gain.
       At ss, 85 C, passives low the trim ends at 11111 near 12.8 to 13.9 dB. The MIM corner
       detunes a high-Q tank.
     - serious
     - Constant-gm bias on res_high_po for stage 1, stage-1 tank loaded to a Q near 2, corners
       paired with the passives that widen the spread.
     - trim and dac benches at the four corners
     - Trim bench on the extracted core (the sign-off run of a1dfb15): 15.01 dB at code 01101 (tt), 14.96 dB at 11100 (ss_hot), 14.91 dB at 10100 (ss_hot_rhigh), 14.96 dB at 01000 (ss_cold) and 14.97 dB at 00011 (ff_cold). ``make crossings`` (doc/crossings.rst, circuits of a1dfb15): every binding row of the block benches is met at the seven crossings, startup included: the slice line drivers' pull-ups are high-threshold devices since a run at 207b05f failed startup at ff, 1.62 V, 85 C, and the core draws 1.0 to 4.0 uA with en low over the crossings.
   * - 3
     - A trim started in the low range, or a re-trim from 00000 or 11111, steps the output
       detector at E0. With a 60 to 75 ns detector time constant the residual at the bit-4
       strobe is 0.35 to 0.9 dB.
     - serious
     - Detector time constant at most 25 ns.
     - ``make trim-cases`` (low-range start, re-trims from 00000 and 11111); detector bench
       time constant
     - ``make trim-cases`` at tt on the extracted core (doc/trim_cases.rst, circuits of a1dfb15): every case passes. The trim started in the low range and both re-trims reach code 01101 and 15.01 dB, as the plain trim does. The reference detector moves 0.34 mV (low-range start), 0.26 mV (re-trim from 00000) and 0.17 mV (re-trim from 11111) between the bit-4 and bit-0 strobes, against 0.4 mV; before the bias columns moved (70ef10c) the first two were 1.15 and 0.91 mV. Detector bench (the sign-off run of a1dfb15): time constant 15.7 to 20.8 ns over the five corners.
   * - 4
     - A Z1 of 100 ohm swings the stage-1 drain 316 mV at -20 dBm and leaves stage 2 without
       headroom at ss_cold and code 11111.
     - serious
     - Gm1 near 0.06 S, Z1 near 75 ohm, gm2 near 50 mS, output cascodes sized for the high range.
     - compression and trimlevel benches, least headroom on the peak
     - Extracted core, the sign-off run of a1dfb15: at -20 dBm in the low range (compression bench) the least margin above vdsat is 378 mV (ss_hot); at the trim level (trimlevel bench) it is 350 mV (ss_hot). Compression is -16.78 to -19.05 dBm on the nominal sample, and -18.65 to -19.30 dBm over 8 seeds at ff_cold (finding 27).
   * - 5
     - en low reset the code, so the part ran untrimmed after the first power-down.
     - serious
     - A separate rst_n resets the controller. en low aborts a trim and keeps code and done.
     - ``make trim-cases`` (en dropped and raised); controller testbench
     - ``make trim-cases`` at tt on the extracted core (circuits of a1dfb15): code 01101 before and after en is dropped for 200 ns and raised, and 15.01 dB at that code. Controller testbench (``make test`` at a1dfb15): 1386 passed, 0 failed.
   * - 6
     - trim_start held high through an en toggle looked like a new start on unsettled blocks.
     - moderate
     - en through a two-flop synchroniser, trim_start change detector that resets to 1,
       trim_start at least t_ready after en.
     - controller testbench (held through rst_n and en, en released at each clock phase);
       startup bench gives t_ready
     - Controller testbench (``make test`` at a1dfb15): 1386 checks passed, 0 failed. Startup bench (the sign-off run of a1dfb15): t_ready 943 to 1552 ns over the five corners; the trim bench launches trim_start 1 us after en, with both tones on from the start, and the detectors' drift over the trim is held by detector_drift.
   * - 7
     - The trim bench needs about 1.4 us of transient, and all runs add up to 170 to 210 CPU
       minutes, against the plan's 90.
     - moderate
     - Run time re-estimated; circuit faults act on AC benches.
     - trim bench run time and CI wall time
     - On the extracted core the trim bench (2.25 us of transient, then AC in the same deck) takes about 7 minutes a corner alone on the machine, and the re-trim cases about 11 (doc/trim_cases.rst). In the sign-off run of a1dfb15 the two configurations took 35 s and 1,458 s of wall time alone on 8 cores, with the five trim corners run side by side.
   * - 8
     - A low of en shorter than a clock period, or one taken while clk is stopped, is never
       sampled by the synchroniser. The bias powers down, the trim carries on, and at ff_cold
       bit 4 is kept, so the code ends at 16 or above (18 dB or more) with done high.
     - serious
     - A flop that en clears asynchronously and the next rising clk edge sets sits ahead of the
       synchroniser, so every low of en aborts the trim.
     - controller testbench (40 ns lows of en after E1 to E15, en low with clk stopped)
     - Controller testbench (``make test`` at a1dfb15): every 40 ns low and the low with clk stopped aborts the trim (1386 passed, 0 failed). The controller without the flop failed 14 of these checks in the testbench of that time.
   * - 9
     - After a trim, a user who launches trim_start on a rising edge and samples done at the next
       edge (E0) still sees the earlier done, removes the tones, and the trim then runs without
       signal and ends at 00000 or 11111 with done high.
     - moderate
     - done is also held low by a start that has been seen but not yet taken, so it falls within
       the launching period and a flop clocked at E0 samples it low.
     - controller testbench (a flop on done clocked at E0, at every trim)
     - Controller testbench (``make test`` at a1dfb15): the flop samples done low at E0 in all 107 trims. The controller without the fix failed 26 of the 29 trims of the testbench of that time (every trim that followed a completed one).
   * - 10
     - With mismatch on, the whole-circuit trim landed at 12.1 and 13.0 dB at tt (seeds 1 and 2)
       and 11.4 to 14.7 dB at ss_hot. The decision threshold sat near -4.4 mV and below -4.9 mV
       against about 1 mV of block sigma: the comparator's switched input pair kicked its
       common-mode charge through the small, mismatched 2 kohm and 0.2 pF ripple section.
     - serious
     - A continuous-time preamplifier with a constant tail current ahead of the latch, its gates
       straight on the hold caps. The gain at the reached code is taken in the trim's own netlist,
       so on the sample that was trimmed. The decision path is measured as one block in dB.
     - ``make trim-mismatch`` (8 seeds at tt, ss_hot and ff_cold, doc/trim_mismatch.rst); decision bench,
       row decision_offset (8 seeds at each corner until 4110e8c, 20 since)
     - ``make trim-mismatch`` on the extracted core (doc/trim_mismatch.rst, circuits of a1dfb15): tt 8 seeds 14.27 to 15.75 dB, mean 14.99 dB, sigma 0.40 dB; ss_hot 14.10 to 15.29 dB, mean 14.90 dB, sigma 0.38 dB, one seed at code 11111 (15.21 dB); ff_cold 14.47 to 15.93 dB, mean 15.11 dB, sigma 0.41 dB. On the circuits of ea6ffba the tt and ss_hot sigmas were 0.42 and 0.31 dB. Row decision_offset (the sign-off run of a1dfb15): sigma 0.17 to 0.22 dB over the five corners (0.22 dB at ss_hot).
   * - 11
     - The detectors' DC level still rose through the trim (2 to 3 mV between the bit-4 and bit-0
       strobes), and the in-circuit slope was 1.35 to 1.9 mV/dB against the bench's 3.6 mV/dB.
     - serious
     - 32 uA detector bias, 5 kohm gate feeds and 2.7 pF coupling caps, so the gates settle with a
       60 ns time constant. The trim starts 1 us after en. The slope of this follower is 1.9 to
       2.9 mV/dB by its physics, so the offset is held in dB.
     - trim bench, row detector_drift (reference detector's move between the bit-4 and bit-0
       strobes); detector bench (slope and offset after settling, from en, with both tones)
     - Row detector_drift (the sign-off run of a1dfb15): 0.008 to 0.089 mV over the five corners. Detector bench (same run): slope 2.48 mV/dB at tt and 2.14 to 2.88 mV/dB over the five corners after settling. The time constant is 20.8 ns at ss_hot_rhigh with 8 uA sinks on 2.4 pF hold caps (finding 3).
   * - 12
     - At ss, 85 C, 1.62 V with passives high the constant-gm bias gives the least Gm1, and the
       noise figure was 5.02 dB at code 00000 on the schematic, before extraction.
     - serious
     - Locked corner ss_hot_rhigh. Noise broken down by device (``make noise-breakdown``); smaller
       gate-source MIM, lighter stage-1 load, narrower stage-2 slices; tank and gate coil retuned
       for the extracted core.
     - noise bench at the five corners; core bench on the extracted core (signoff/lna_core.toml)
     - Extracted core (the sign-off run of a1dfb15): noise figure 2.54 to 4.18 dB over the five corners, 4.18 dB at ss_hot_rhigh, 0.82 dB under the limit. Core bench (signoff/lna_core.toml, same run): 4.07 dB at ss_hot_rhigh.
   * - 13
     - The first DAC step is 20·log10(31/30) = 0.285 dB by construction, 0.287 to 0.289 dB
       measured, against 0.3 dB, so group wiring and slice mismatch can take the rest.
     - moderate
     - 32 slices always on: the first step is 20·log10(33/32) = 0.267 dB.
     - dac bench at the five corners; row dac_step_mismatch (20 seeds at tt); ``make dac-mismatch``
       (doc/dac_mismatch.rst)
     - The sign-off run of a1dfb15: dac_step 0.260 to 0.263 dB at the five corners; dac_step_mismatch 0.259 to 0.280 dB over 20 seeds. ``make dac-mismatch`` (circuits of a1dfb15): largest step 0.280 dB (seed 7).
   * - 14
     - With the controller's co-simulation image missing, ngspice only warned, and the trim bench
       ran 7 minutes before it reported that done never rose.
     - moderate
     - The trim bench checks the image before it writes its deck and stops with a message.
     - tests/test_trim_image.py, which runs the bench without the image
     - The bench exits 1 with "the controller image ... is missing" and writes no deck (pytest in
       CI).
   * - 15
     - CI over budget: five extracted trims, the model's 85 sampled runs, a model fault on a
       sampled row and the rest came to 266 to 306 CPU minutes against 240 on 8 cores.
     - serious
     - The startup bench stays free of RF and the trim bench prints the detectors' drift instead.
       The decision, detector and comparator benches take their bias from the bias master alone
       (the slice drivers draw nothing from it) and start settled; the decision search strobes
       every 100 ns from 500 ns. A model run takes about 20 to 25 s, and the model fault acts
       on model_trim_spread through the model's own block runs (80 sampled runs).
     - CI wall time, printed by .ci/run for each configuration and for the whole
     - The sign-off run of a1dfb15: nemtrim 1,458 s of wall time alone on 8 cores (spec 893 s, faults 564 s), lna_core 35 s, under the 30 minutes that CI is given. The model fault is caught by model_trim_spread (finding 21).
   * - 16
     - Stage noise backed out of the flat extracted core would make nf_error_db zero by
       construction, and the model's decks and the trim deck draw different devices, so a perfect
       model differs by about 1.4 sigma a seed.
     - serious
     - The model takes stage noise from the stage subcircuits with the extracted port capacitance,
       and is compared with ``make trim-mismatch`` by mean and sigma.
     - model bench (model_noise_agreement, model_trim_spread); ``make model-compare``
       (doc/model_compare.rst)
     - The sign-off run of a1dfb15: model_noise_agreement 0.17 to 0.30 dB over the five corners against 0.5 dB. ``make model-compare`` (doc/model_compare.rst, circuits of a1dfb15, eight seeds): model mean and sigma 15.06 and 0.18 dB at tt, 15.18 and 0.20 dB at ss_hot and 15.02 and 0.14 dB at ff_cold, against 14.99 and 0.40 dB, 14.90 and 0.38 dB and 15.11 and 0.41 dB from ``make trim-mismatch``. The transistor trims spread about twice as far as the model; that difference is not explained yet, and it sets the power item of finding 26.
   * - 17
     - At an in-circuit slope of 1.6 mV/dB the block sigmas alone give 1.06 dB of post-trim sigma,
       3.2 dB at three sigma.
     - serious
     - The decision path's sigma over its in-circuit slope is held at 0.5 dB at every corner.
     - decision bench (decision_offset, 8 seeds at each corner until 4110e8c, 20 since); ``make trim-mismatch``
     - Row decision_offset (the sign-off run of a1dfb15): 0.18 (tt), 0.22 (ss_hot), 0.18 (ss_hot_rhigh), 0.17 (ss_cold) and 0.17 dB (ff_cold), against 0.5 dB. ``make trim-mismatch`` (circuits of a1dfb15): post-trim sigma 0.40 dB at tt, 0.38 dB at ss_hot and 0.41 dB at ff_cold over 8 seeds.
   * - 18
     - The seed-by-seed thresholds were stated in an order that made them contradict the codes
       reached.
     - moderate
     - Thresholds read again at every strobe: the trim bench logs vdo, vdr and their difference
       before each strobe.
     - trim bench log (strobe lines), doc/trim_mismatch.rst
     - doc/trim_mismatch.rst lists each sample's detector levels before every strobe beside the
       code reached.
   * - 19
     - An en low that starts between E16 and E18.5 reached en_sync only at E18 or later, so the
       code was committed and done raised from decisions taken while the amplifier powered down.
     - serious
     - A flop (en_held) takes the en catch flop at E0 and clears at any later rising edge that
       finds it low. E18.5 commits only while it is high.
     - tb/sar_bench.sv (row logic_bench) and the directed testbench (``make test-sar``), each
       dropping en at every half period from E0 to E19 with clk running and stopped
     - Before the fix, drops from E16 to E17.5 failed 16 checks of the directed testbench and 24
       of the sar bench. After it: the directed testbench passes 1386 checks with 0 failed (``make test`` at a1dfb15), and logic_bench counts 0 failures in the sign-off run of a1dfb15; the planted fault in which the commit flop samples the synchronised en gives 28 failures there.
   * - 20
     - nemtrim/model.py counted 30 + code slices, while stage 2 conducts 32 + code: the base
       group's gate line is high whenever en is. The model's span was 20·log10(61/30) = 6.16 dB
       against the circuit's 5.88 dB, and at code 00000 it claimed 0.19 dB more reach than the
       circuit has, where the ff_cold samples end. The block diagram and the datasheet's gain
       equation said 30 + code too.
     - moderate
     - The model counts 32 + code. A test reads stage2.sp and bias.sp through lna_core's wiring
       and counts the slices on each code line, so the model and the circuit cannot part again.
       The README and the datasheet give 32 + code.
     - tests/test_model.py (test_slice_count_follows_the_circuit, test_gain_follows_the_slice_count);
       model_trim_spread; ``make model-compare``
     - ``make test`` at a1dfb15 passes both tests. Model span 5.88 dB. model_trim_spread at
       ff_cold: 13.38 to 17.08 dB in the sign-off run of 83b3e2b, where the 30-slice model gave
       16.84 dB at its upper bound in the run of b60f360; 14.30 to 15.51 dB in the sign-off run
       of a1dfb15. ``make model-compare`` (finding 16).
   * - 21
     - The planted reference-sink fault was not caught: 8 of the model's 80 runs printed no
       value (ss_hot sample 6 among them), because the decision deck searched only ±3.98 dB for
       the threshold, and the fault puts it at -1.9 to -5.3 dB. A bench that cannot report a
       threshold outside its window is wrong for the circuit too.
     - serious
     - The decision search (benches/ratio_search.sp) starts at 8 dB and halves over ten strobes:
       it reaches ±15.98 dB with the same last step of 0.016 dB. A threshold past the range
       prints the range's edge, which the bench reports as out of range, never as a value.
     - tests/test_ratio_search.py (a comparator of known threshold from -11.7 to +13.9 dB, one
       at -5.3 dB outside the old window, one past the range); the faults check of
       ``signoff run signoff/nemtrim.toml``
     - The sign-off run of a1dfb15: faults 3 of 3 caught; reference_sink_length is caught by
       model_trim_spread at 8.82 dB at ss_hot, three of its ten bounds outside 12.5 to 17.5 dB.
       Over seeds 1 to 8 at tt the thresholds agree with the narrow search to 1e-5 dB.
   * - 22
     - doc/model_compare.rst set each seed's nf_error_db beside the others as if it were the
       model's error, but the model bench's stage runs and its whole amplifier are separate
       instances in one deck, and under mismatch they draw different devices.
     - moderate
     - The record says in words that the sampled noise column is the spread between two draws,
       gives the nominal error at each corner, and compares the post-trim gain by mean and sigma.
     - ``make model-compare`` (doc/model_compare.rst); model_noise_agreement on the nominal sample
     - doc/model_compare.rst (circuits of a1dfb15): nominal error 0.18 dB at tt, 0.17 dB at ss_hot and 0.19 dB at ff_cold; model_noise_agreement 0.17 to
       0.30 dB over the five corners (the sign-off run of a1dfb15).
   * - 23
     - The records contradicted each other: the README said that the low-range start and the
       re-trim from 00000 missed detector_drift and stood in signoff/pending, while
       doc/trim_cases.rst of the same commit passed both and the pending list held neither. This
       review and the datasheet held placeholders for their figures, and the pending list cited
       a CI time of an older commit.
     - moderate
     - The datasheet is generated from a sign-off run's reports and bench logs
       (``make datasheet``, tools/datasheet.py). The README's trim-case lines follow
       doc/trim_cases.rst, and every result here names its run. .ci/run prints each
       configuration's wall time.
     - tests/test_datasheet.py (a whole run, and a run with a missing or garbled report, log or
       sample refused); the README and doc/ read against doc/trim_cases.rst and the run
     - doc/datasheet.rst generated from the sign-off run of a1dfb15. No placeholder is left in the README or doc/.
   * - 24
     - The constant-gm cell's reference was one 2/0.15 um finger, which stage 1 repeats 112
       times. Its threshold sigma near 11 mV counted twice, through the cell's loop and through
       the mirror. Over seeds 1 to 10 at tt the stage-1 current ran from 2.42 to 4.52 mA (sigma
       over mean 15 % over 20 seeds, schematic), and the untrimmed midscale gain had a sigma of
       0.63 dB at tt, 0.42 dB at ss_hot and 0.95 dB at ff_cold (20 samples each, extracted core,
       circuits of b60f360).
     - serious
     - A reference of 20 fingers at the input's current density (mirror 112:20), drawn split on
       either side of the stage-1 device between dummies. The wide branch carries a tenth of the
       reference current through a 1:10 PMOS mirror of 1 um devices, so its area does not cost
       its current twice. The stage-1 cascode gate comes from a replica stack fed from the cell,
       so the input's drain follows the reference's and not vdd. The PMOS master of the slices is
       eight fingers at the same current a finger. The cell and the cascode bias draw 0.71 mA.
     - stage1 bench, row stage1_current (sigma over mean of 20 samples at tt, at most 0.05); row
       untrimmed_gain_sigma (dac bench, 20 samples at tt, ss_hot and ff_cold, reported)
     - The sign-off run of a1dfb15: stage1_current 0.030; untrimmed_gain_sigma 0.12 dB (tt),
       0.09 dB (ss_hot) and 0.17 dB (ff_cold), against the aim of 0.25 dB. Over seeds 1 to 80 at tt
       (``signoff sim signoff/nemtrim.toml stage1 --corner tt --samples 80``, circuits of
       a1dfb15) the stage-1 current runs from 3.14 to 3.85 mA, sigma over mean 3.9 %.
   * - 25
     - With the one-finger reference, code 11111 at ss_hot had a mean less three sigma of
       14.27 dB and code 00000 at ff_cold a mean plus three sigma of 17.65 dB (dac bench, 20
       samples, circuits of b60f360): a sample three sigma high at ff_cold trims to 00000 and
       ends past 17.5 dB. Four whole-circuit trims a corner on another draw ended two ss_hot
       samples at 11111, one of them at 13.92 dB, and two ff_cold samples at 00000.
     - serious
     - The matched bias (finding 24) cuts the untrimmed gain's sigma. The cascode gate from the
       replica stack removes stage 1's supply dependence, which narrowed the midscale spread
       from ss_hot to ff_cold from 5.01 to 4.68 dB on the extracted core. The stage-1 load went
       from 127 to 134 ohm, which puts the nominal tt trim at code 01101 again.
     - rows trim_reach_top (code 11111 at ss_hot, mean less three sigma of 20 samples, at least
       14.5 dB) and trim_reach_bottom (code 00000 at ff_cold, mean plus three sigma of 20
       samples, at most 15.5 dB); ``make trim-mismatch`` at ss_hot and ff_cold
     - The sign-off run of a1dfb15: trim_reach_top 15.08 dB, trim_reach_bottom 14.72 dB.
       Over 40 other samples
       (``signoff sim signoff/nemtrim.toml dac --corner ss_hot,ff_cold --samples 40 --seed 3``,
       circuits of a1dfb15): code 11111 at ss_hot 14.94 dB at mean less three sigma, code 00000
       at ff_cold 15.01 dB at mean plus three sigma, and an untrimmed sigma of 0.14 dB at ss_hot
       and 0.27 dB at ff_cold, the latter above the aim of 0.25 dB that seeds 1 to 20 meet. ``make trim-mismatch`` (circuits of a1dfb15): ss_hot seeds reach codes 10111
       to 11111, one of them 11111 at 15.21 dB; ff_cold seeds reach 00010 to 01000, none 00000.
       Every sample of the three corners ends within 15 ± 1 dB (14.10 to 15.93 dB).
   * - 26
     - The power row holds the nominal sample alone. A sample whose stage-1 current is low trims
       to a higher code and draws more stage-2 current: on the one-finger reference a tt sample
       reached code 11100 and drew 20.26 mW against 20 mW, its stage-1 current about a third
       below nominal (circuits of b60f360).
     - serious
     - The matched bias (finding 24) takes the stage-1 current out of the spread of codes at tt.
       What is left is the decision path's: seeds 1 to 8 reach 01010 to 10010. The cell's added
       current came out of the margin, and the nominal tt trim draws 19.51 mW, 0.88 mW more than
       on the circuits of 83b3e2b.
     - ``make trim-mismatch`` (each sample's power at the code it reached, tt); power row
       (nominal sample)
     - ``make trim-mismatch`` (circuits of a1dfb15): at tt seven of the eight seeds draw 18.43
       to 19.67 mW at their codes. Seed 7, which the decision path trims 0.75 dB high to code
       10010, draws 20.42 mW against 20 mW. Each code adds about 0.25 mW, so a seed trimmed more
       than about two codes above the nominal 01101 passes 20 mW. Not met: the item stands in
       signoff/pending (power-mismatch) with this figure.
   * - 27
     - The low-range compression point at ff_cold was -19.42 dBm against -20 dBm on the nominal
       sample (circuits of b60f360). Stage 2 compresses first, so referred to the input it moves
       dB for dB with stage 1's gain, which the trim does not correct. A hand run of the
       compression bench at ff_cold with mismatch stopped at the operating point in every seed
       on a BSIM4 parameter check of the merged dg1 line pull-down.
     - serious
     - The hand run lacked the kit's compatibility modes (ngbehavior=hsa, which signoff sets),
       so ngspice took a multi-finger device's model bin from its total width; nemtrim/spice.py
       now refuses a log without the hs and a modes. The supply-independent stage-1 bias took
       ff_cold's stage-1 current from 2.97 to 2.34 mA on the schematic, and its gain with it.
     - ``signoff sim signoff/nemtrim.toml compression --corner ff_cold --samples 8``;
       tests/test_spice_output.py (a log without the modes is refused)
     - Circuits of a1dfb15 (2026-12-23): every seed ran; -18.65 to -19.30 dBm over 8 seeds at
       ff_cold (sigma 0.23 dB), -19.05 dBm on the nominal sample, least headroom 627 to 669 mV.
   * - 28
     - model_trim_spread holds the mean and three sigma of the post-trim gains, which most
       samples put at 15 dB, so a sample three sigma out in untrimmed gain that runs out of code
       did not show: at ff_cold the row's upper bound read 16.84 dB (circuits of b60f360) while
       the code-0 gain's mean plus three sigma was 17.65 dB.
     - moderate
     - The end codes are held on the transistor dac bench by trim_reach_top and
       trim_reach_bottom (finding 25). The datasheet's model section says what model_trim_spread
       leaves out.
     - trim_reach_top, trim_reach_bottom
     - The sign-off run of a1dfb15: 15.08 and 14.72 dB; model_trim_spread at ff_cold 14.30 to
       15.51 dB.
   * - 29
     - The transistor trims spread twice as far as the decision bench predicted: post-trim sigma
       0.40, 0.38 and 0.41 dB at tt, ss_hot and ff_cold over 8 seeds (circuits of a1dfb15),
       against 0.17 to 0.22 dB. The bench drew seeds 1 to 8 at every corner, whose detector
       offsets at tt were all negative, and it drove rfout from an ideal in-phase source.
     - serious
     - decision_offset is held on seeds 1 to 20, at most 0.3 dB, which on the old path read
       0.29 to 0.43 dB. The decision bench drives rfout through the amplifier's port at its
       trimmed code (24.6 - 1.7j ohm, 125 degrees behind refin), which moved each threshold by at
       most 0.06 dB. The followers, coupling caps, both preamplifier pairs and all four loads
       were enlarged, with six-unit sinks and twice the preamplifier current. The trim bench
       reads out/ref from rfout and refin after done, beside vdo - vdr.
     - decision_offset (20 samples, five corners); ``make trim-mismatch``; ``make
       model-compare``; tests/test_decision_port.py (the port against the extracted core)
     - The sign-off run of 4110e8c: decision_offset 0.194 (tt), 0.248 (ss_hot), 0.223
       (ss_hot_rhigh), 0.170 (ss_cold) and 0.167 dB (ff_cold). ``make trim-mismatch`` (circuits
       of 4110e8c): post-trim sigma 0.35, 0.25 and 0.28 dB at tt, ss_hot and ff_cold over seeds
       1 to 8, every sample within 14.46 to 15.75 dB. At tt and ff_cold that is outside the 90 %
       band of the decision bench's sigma (ratios 1.80 and 1.68 against at most 1.59). Seed 7
       carries it, trimmed 0.88 dB high at tt. Over seeds 1 to 40 of the trim deck's own netlist
       the pair's offset at equal amplitude is 0.43 mV against 0.31 to 0.34 mV in the bench's
       netlist, with the same dependence on the followers' thresholds in both, so the
       difference is the draw. Not met at tt and ff_cold, and listed in signoff/pending.
   * - 30
     - The plan asked for the specification's 4 mV/dB. A follower with its body at vss shifts by
       Ut·ln I0(A/(n·Ut)), 2.2 to 2.7 mV/dB at 50 mV of gate amplitude, and a follower with its
       body on its source scales its own offset with its slope. At 2.3 mV/dB a decision error of
       0.2 dB needs about 0.46 mV of combined offset against 0.71 mV, about 2.4 times the area
       in both pairs, which loads the coupling divider and the hold nodes.
     - moderate
     - The decision error is held in dB (aim 0.2 dB, row at most 0.3 dB over 20 samples). The
       body-tied follower was tried and not built (slope 2.54 mV/dB, offset 0.52 mV, 0.335 dB at
       tt), and the comparator's offset cancellation was tried in a scratch copy and not built
       (doc/design_notes.rst). Six-unit sinks bring the detector time constant back under
       25 ns.
     - decision_offset; detector_settling; comparator_decision; sparam and gain rows
     - The sign-off run of 4110e8c: slope 2.15 (tt) to 1.85 mV/dB (ss_hot), detector offset
       sigma 0.31 mV and comparator 0.30 mV over 20 seeds at tt (0.44 and 0.56 mV before),
       detector time constant at most 19.5 ns (ss_hot_rhigh), comparator decision at most
       3.1 ns (ss_cold), S11 at most -10.8 dB, mu at least 1.032. The aim of 0.2 dB is met at tt,
       ss_cold and ff_cold and missed at ss_hot (0.248 dB) and ss_hot_rhigh (0.223 dB).
   * - 31
     - The work adds 60 decision runs, a heavier decision deck in each of the model's 160 runs
       and a trim that starts 0.7 us later, against CI at 1,366 s: a count gave 1,900 to
       2,400 s against 30 minutes.
     - moderate
     - The planted sink fault is aimed at a new nominal model row, model_trim_nominal
       (post-trim gain within 15 ± 0.5 dB at the five corners), so it reruns five model runs
       in place of eighty. The decision deck and a model run were timed and their counts written
       into doc/design_notes.rst.
     - CI's wall time on a fresh clone
     - CI on a fresh clone of 4110e8c (CI=true, empty HOME, quiet machine): 966 s, with nemtrim's
       spec in 863 s and its faults in 50 s. The sink fault moves model_trim_nominal to 12.48 dB
       at tt and 10.97 dB at ss_hot. One decision deck at tt takes 32,352 time points.
   * - 32
     - A post-trim sigma judged on 8 seeds that three corners share, against a 0.25 dB bound,
       passes a design exactly on target only about three times in four.
     - moderate
     - The gate is decision_offset over 20 samples. doc/trim_mismatch.rst and
       doc/model_compare.rst give each 8-seed sigma with its 90 % interval and state whether it
       agrees with the 20-sample sigma within the F band.
     - doc/trim_mismatch.rst; doc/model_compare.rst
     - See finding 29: the 8-seed sigma agrees at ss_hot and not at tt and ff_cold, and the
       model's sigma (0.18, 0.17 and 0.13 dB) agrees with the transistors' at ss_hot only.
