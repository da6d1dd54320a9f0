Design review findings
======================

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification later found two cases in the controller's pin behaviour (findings 8 and 9). The
first whole circuit was then read as netlists and traces and run with mismatch on, which gave
findings 10 to 14. A review of the plan for the drawn core, the model and the controller's
sign-off gave findings 15 to 19. The table keeps each finding with its failing case, its severity, the fix and
the run that covers it. Results name the run that produced them, and come from the extracted
core unless the result says otherwise.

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
     - Stage 2 is 30 + code identical unit slices at constant current density, switched at their
       own cascodes, so gain follows 30 + code at every inversion level.
     - dac bench at every corner (dac_step, dac_span, untrimmed_gain)
     - dac bench at the five corners on the extracted core (CI run on d29d81f): largest step 0.260 to 0.264 dB, span 5.81 to 5.89 dB, midscale gain 13.07 dB (ss_hot) to 18.08 dB (ff_cold), a spread of 5.01 dB.
   * - 2
     - res_high_po sets part of Z1 and the output termination, so the poly corner moves the gain.
       At ss, 85 C, passives low the trim ends at 11111 near 12.8 to 13.9 dB. The MIM corner
       detunes a high-Q tank.
     - serious
     - Constant-gm bias on res_high_po for stage 1, stage-1 tank loaded to a Q near 2, corners
       paired with the passives that widen the spread.
     - trim and dac benches at the four corners
     - Trim bench on the extracted core (CI run on a fresh clone of d29d81f): 15.04 dB at code 01101 (tt), 14.85 dB at 11011 (ss_hot), 14.95 dB at 10011 (ss_hot_rhigh), 15.15 dB at 01000 (ss_cold) and 15.11 dB at 00010 (ff_cold). ``make crossings`` (doc/crossings.rst): every binding row of the block benches is met at the seven crossings, startup included once the slice line drivers' pull-ups became high-threshold devices (the core draws 2.1 and 4.0 uA with en low at ff, 1.62 V, 85 C).
   * - 3
     - A trim started in the low range, or a re-trim from 00000 or 11111, steps the output
       detector at E0. With a 60 to 75 ns detector time constant the residual at the bit-4
       strobe is 0.35 to 0.9 dB.
     - serious
     - Detector time constant at most 25 ns.
     - ``make trim-cases`` (low-range start, re-trims from 00000 and 11111); detector bench
       time constant
     - ``make trim-cases`` at tt on the extracted core (doc/trim_cases.rst, circuits of d29d81f): the trim started in the low range and the re-trim from 11111 reach code 01101 and 15.04 dB, as the plain trim does, and the re-trim from 00000 reaches 01100 and 14.85 dB. The low-range start and the re-trim from 00000 miss detector_drift (1.15 and 0.91 mV against 0.4 mV) and stand in signoff/pending. Detector bench (CI run on d29d81f): time constant 14.9 to 19.6 ns over the five corners.
   * - 4
     - A Z1 of 100 ohm swings the stage-1 drain 316 mV at -20 dBm and leaves stage 2 without
       headroom at ss_cold and code 11111.
     - serious
     - Gm1 near 0.06 S, Z1 near 75 ohm, gm2 near 50 mS, output cascodes sized for the high range.
     - compression and trimlevel benches, least headroom on the peak
     - Extracted core, CI run on d29d81f: at -20 dBm in the low range (compression bench) the least margin above vdsat is 376 mV (ss_hot_rhigh); at the trim level (trimlevel bench) it is 348 mV (ss_hot_rhigh). Compression is -16.8 to -19.4 dBm.
   * - 5
     - en low reset the code, so the part ran untrimmed after the first power-down.
     - serious
     - A separate rst_n resets the controller. en low aborts a trim and keeps code and done.
     - ``make trim-cases`` (en dropped and raised); controller testbench
     - ``make trim-cases`` at tt on the extracted core: code 01101 before and after en is dropped for 200 ns and raised, and 15.04 dB at that code. Controller testbench: 372 passed, 0 failed (CI run on d29d81f).
   * - 6
     - trim_start held high through an en toggle looked like a new start on unsettled blocks.
     - moderate
     - en through a two-flop synchroniser, trim_start change detector that resets to 1,
       trim_start at least t_ready after en.
     - controller testbench (held through rst_n and en, en released at each clock phase);
       startup bench gives t_ready
     - Controller testbench: 372 checks passed, 0 failed. Startup bench (CI run on d29d81f): t_ready 980 to 1603 ns over the five corners; the trim bench launches trim_start 1 us after en, with both tones on from the start, and the detectors' drift over the trim is held by detector_drift.
   * - 7
     - The trim bench needs about 1.4 us of transient, and all runs add up to 170 to 210 CPU
       minutes, against the plan's 90.
     - moderate
     - Run time re-estimated; circuit faults act on AC benches.
     - trim bench run time and CI wall time
     - On the extracted core the trim bench (2.25 us of transient, then AC in the same deck) takes about 7 minutes a corner alone on the machine, and the re-trim cases about 11. CI's wall time on a fresh clone of d29d81f was 1,211 s, with the five trim corners run side by side.
   * - 8
     - A low of en shorter than a clock period, or one taken while clk is stopped, is never
       sampled by the synchroniser. The bias powers down, the trim carries on, and at ff_cold
       bit 4 is kept, so the code ends at 16 or above (18 dB or more) with done high.
     - serious
     - A flop that en clears asynchronously and the next rising clk edge sets sits ahead of the
       synchroniser, so every low of en aborts the trim.
     - controller testbench (40 ns lows of en after E1 to E15, en low with clk stopped)
     - Controller testbench: every 40 ns low and the low with clk stopped aborts the trim (372 passed, 0 failed). The controller without the flop failed 14 of these checks.
   * - 9
     - After a trim, a user who launches trim_start on a rising edge and samples done at the next
       edge (E0) still sees the earlier done, removes the tones, and the trim then runs without
       signal and ends at 00000 or 11111 with done high.
     - moderate
     - done is also held low by a start that has been seen but not yet taken, so it falls within
       the launching period and a flop clocked at E0 samples it low.
     - controller testbench (a flop on done clocked at E0, at every trim)
     - Controller testbench: the flop samples done low at E0 in all 29 trims. The controller without the fix failed 26 of them (every trim that followed a completed one).
   * - 10
     - With mismatch on, the whole-circuit trim landed at 12.1 and 13.0 dB at tt (seeds 1 and 2)
       and 11.4 to 14.7 dB at ss_hot. The decision threshold sat near -4.4 mV and below -4.9 mV
       against about 1 mV of block sigma: the comparator's switched input pair kicked its
       common-mode charge through the small, mismatched 2 kohm and 0.2 pF ripple section.
     - serious
     - A continuous-time preamplifier with a constant tail current ahead of the latch, its gates
       straight on the hold caps. The gain at the reached code is taken in the trim's own netlist,
       so on the sample that was trimmed. The decision path is measured as one block in dB.
     - ``make trim-mismatch`` (8 seeds at tt and ss_hot, doc/trim_mismatch.rst); decision bench,
       row decision_offset (8 seeds at each corner)
     - ``make trim-mismatch`` on the extracted core (doc/trim_mismatch.rst, circuits of d29d81f): tt 8 seeds 14.47 to 15.64 dB, mean 14.95 dB, sigma 0.42 dB; ss_hot 8 seeds 14.43 to 15.19 dB, mean 14.73 dB, sigma 0.31 dB, three of them at code 11111. Row decision_offset (CI run on d29d81f): sigma 0.32 to 0.44 dB over the five corners (0.44 dB at ss_hot).
   * - 11
     - The detectors' DC level still rose through the trim (2 to 3 mV between the bit-4 and bit-0
       strobes), and the in-circuit slope was 1.35 to 1.9 mV/dB against the bench's 3.6 mV/dB.
     - serious
     - 32 uA detector bias, 5 kohm gate feeds and 2.7 pF coupling caps, so the gates settle with a
       60 ns time constant. The trim starts 1 us after en. The slope of this follower is 1.9 to
       2.9 mV/dB by its physics, so the offset is held in dB.
     - trim bench, row detector_drift (reference detector's move between the bit-4 and bit-0
       strobes); detector bench (slope and offset after settling, from en, with both tones)
     - Row detector_drift (CI run on d29d81f): 0.005 to 0.096 mV over the five corners. Detector bench: slope 2.47 mV/dB at tt and 2.13 to 2.87 mV/dB over the five corners after settling. The time constant is 19.6 ns at ss_hot_rhigh with 8 uA sinks on 2.4 pF hold caps (finding 3).
   * - 12
     - At ss, 85 C, 1.62 V with passives high the constant-gm bias gives the least Gm1, and the
       noise figure was 5.02 dB at code 00000 on the schematic, before extraction.
     - serious
     - Locked corner ss_hot_rhigh. Noise broken down by device (``make noise-breakdown``); smaller
       gate-source MIM, lighter stage-1 load, narrower stage-2 slices; tank and gate coil retuned
       for the extracted core.
     - noise bench at the five corners; core bench on the extracted core (signoff/lna_core.toml)
     - Extracted core (CI run on d29d81f): noise figure 2.35 to 4.03 dB over the five corners, 4.03 dB at ss_hot_rhigh, 0.97 dB under the limit. Core bench (signoff/lna_core.toml, same run): 4.08 dB at ss_hot_rhigh.
   * - 13
     - The first DAC step is 20·log10(31/30) = 0.285 dB by construction, 0.287 to 0.289 dB
       measured, against 0.3 dB, so group wiring and slice mismatch can take the rest.
     - moderate
     - 32 slices always on: the first step is 20·log10(33/32) = 0.267 dB.
     - dac bench at the five corners; row dac_step_mismatch (20 seeds at tt); ``make dac-mismatch``
       (doc/dac_mismatch.rst)
     - CI run on d29d81f: dac_step 0.260 to 0.264 dB at the five corners; dac_step_mismatch 0.259 to 0.269 dB over 20 seeds; ``make dac-mismatch`` largest step 0.266 dB.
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
     - CI wall time, recorded with each CI run in the README
     - CI_15
   * - 16
     - Stage noise backed out of the flat extracted core would make nf_error_db zero by
       construction, and the model's decks and the trim deck draw different devices, so a perfect
       model differs by about 1.4 sigma a seed.
     - serious
     - The model takes stage noise from the stage subcircuits with the extracted port capacitance,
       and is compared with ``make trim-mismatch`` by mean and sigma.
     - model bench (model_noise_agreement, model_trim_spread); ``make model-compare``
       (doc/model_compare.rst)
     - CI_16
   * - 17
     - At an in-circuit slope of 1.6 mV/dB the block sigmas alone give 1.06 dB of post-trim sigma,
       3.2 dB at three sigma.
     - serious
     - The decision path's sigma over its in-circuit slope is held at 0.5 dB at every corner.
     - decision bench (decision_offset, 8 seeds at each corner); ``make trim-mismatch``
     - CI_17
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
       of the sar bench. After it: CI_19

