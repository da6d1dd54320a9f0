Design notes
============

Each entry is a design failure met while the circuit was built: what failed, its cause and its
fix. Figures come from schematic simulations at the corner named, unless a note says that they
come from the extracted core.

Stage 1 and its bias
--------------------

Constant-gm cell lost gm at ss_cold
   The first wide device of the cell, at L = 0.15 um, gave gm·R of 0.71 at ss_cold against 0.88
   at tt, so Gm1 fell 28 %. The wide device's drain sits one PMOS gate-source drop below vdd,
   0.29 V at ss_cold against the reference's 0.83 V, and the loop runs on only about 75 mV
   across the resistor, so tens of millivolts of DIBL matter. A run with an ideal cascode that
   forced equal drain voltages gave gm·R of 0.92 to 0.97 at every corner, which confirmed the
   cause. A real cascode does not fit in 1.62 V with these PMOS devices, so the wide device is
   drawn at L = 0.5 um. The stage-1 gm spread went from -28 % to -7 %/+4 %.

PMOS mirror of the cell left no headroom at 1.62 V
   At 10/1 um the mirror needed a 1.24 V gate-source drop. It is now 20/0.5 um, at 1.10 V.

Gm1 of 0.055 S with the planned 0.9 pF gate-source capacitance
   The pad and ESD diodes (about 230 fF) take part of the input current, and Ls degenerates the
   device. The gate-source MIM went from 0.73 to 0.65 pF (0.82 pF in total), Ls from 1.0 to
   0.9 nH and Lg to 5.5 nH. Gm1 is 0.059 S at tt.

Stage 1 settled 630 to 780 ns after en
   A 10 kohm gate-bias resistor charges the 5.7 pF at the gate node (DC block and gate-source
   MIM). The resistor is now 5 kohm, which settles in 340 to 500 ns for 0.06 dB more noise.

Gate coil larger than planned
   The plan's 3.8 nH gate coil assumed no DC block and no pad. With the 5 pF DC block, the
   150 fF pad and the ESD diodes, the match needs 5.5 nH, so the gate-coil loss costs about
   0.5 dB against the planned 0.3 dB.

Tank tuned for a lighter stage-2 load
   The stage-1 tank was first tuned for 1.2 pF of stage-2 input. The built stage 2 loads it with
   about 1.0 pF, which moved the peak above the band. The tank capacitor (tank_side) is now
   16.6 um, which centres the stage-1 peak at 2.44 GHz again.

Noise figure of 5.02 dB at ss_hot_rhigh
   At ss, 85 C, 1.62 V with passives high the constant-gm bias gives the least Gm1, and the noise
   bench read 5.02 dB at code 00000. A .noise breakdown (``make noise-breakdown``) put the
   stage-1 input device first (0.89 of the noise factor's excess), then the base slices of
   stage 2 (0.40) and the stage-1 load resistor (0.35). The gate-source MIM went from 0.65 to
   0.44 pF, so Gm1 rises at the same current, the load resistor from 95 to 118 ohm, so stage 1
   has more gain ahead of stage 2, and the slices became 3.5 um fingers at 140 uA. The match then
   needs Lg = 7.1 nH and Ls = 0.7 nH. The schematic gives 3.98 dB at ss_hot_rhigh and 2.91 dB at
   tt. The gate coil is the one contribution that grew.

Lighter stage-1 load alone raised the gain 3.3 dB
   A 2.2 um load strip gave 4.36 dB at ss_hot_rhigh, but the extra gain put the trim window
   outside the DAC and took the low-range compression point at ff_cold to -20.4 dBm. The load
   stopped at 118 ohm and the gate-source MIM and the slices took the rest.

Detuned stage-1 tank tripled the MIM sensitivity
   Tuning the tank below the band narrowed the corner spread but made the gain follow the MIM
   corner three times as strongly (12.25 dB at midscale instead of 14.13 dB with resistors low and
   capacitors high at ss_hot). The tank is centred again (tank_side 23 um).

Input match with a 7.4 nH gate coil
   S11 reached only -11 dB at the high-capacitance corners. 7.1 nH balances the corners (-12.3
   to -20.0 dB on the schematic).

Extracted core detuned and noisier
   The first extraction of the drawn core put the amplifier's gain peak at 2.21 GHz, 1.1 dB
   below the schematic at 2.44 GHz, so the trim ran out of code at ss_hot and ss_hot_rhigh and
   the power row at tt read 20.34 mW at code 20. The noise figure at ss_hot_rhigh was 4.63 dB
   against 3.98 dB on the schematic, and S11 -9.3 dB. The stage-1 tank carries about 0.38 pF
   more than the schematic, most of it the bottom plate of the 16 pF coupling MIM on d1, and the
   gate node about 100 fF more (block MIM bottom plate and wiring to s1), which moved the input
   resonance down. The tank MIM went from 23 to 19.5 um and the off-core gate coil from 7.1 to
   6.2 nH. The extracted core then reads 15.15 dB at midscale at tt, 4.12 dB of noise figure at
   ss_hot_rhigh and S11 of -11.8 dB or better.

DAC ran out at ss_hot under mismatch
   After the retune, the extracted core gave 12.59 dB at midscale at ss_hot and 17.59 dB at
   ff_cold, a spread of 5.0 dB against a span of 5.86 dB, and it sat low in the span: code 31
   reached only 14.95 dB at ss_hot. In the first ``make trim-mismatch`` run two ss_hot samples
   ended at code 31 with 14.27 and 13.55 dB, because the stage-1 bias mismatch moves the
   untrimmed gain too. The stage-1 load went from 1.25 to 1.45 um (118 to 127 ohm), which adds
   0.45 dB at every corner: code 31 gives 15.42 dB at ss_hot and code 0 14.51 dB at ff_cold. The
   low-range compression point at ff_cold moved to -19.36 dBm.

Stage-1 bias current varied with mismatch
   Over seeds 1 to 10 at tt the stage-1 current ranged from 2.42 to 4.52 mA (sigma over mean
   15 % over 20 seeds), and the midscale gain over 20 seeds on the extracted core had a sigma of
   0.63 dB. The cause was the constant-gm cell's single 2/0.15 um reference finger. The kit
   draws an nfet's threshold mismatch as 3.36 mV·um over the root of its area, times 1.42 at
   L = 0.15 um, so that finger carried a sigma near 11 mV, and it counted twice, once through
   the cell's loop and once through the mirror into stage 1. The reference is now 20 fingers at
   the input's current density, the wide branch carries a tenth of its current through a 1:10
   PMOS mirror, and the PMOS devices are 1 um long. On the extracted core of a1dfb15 the sigma
   over mean at tt is 3.0 % over seeds 1 to 20 (the sign-off run) and 3.9 % over seeds 1 to 80,
   3.14 to 3.85 mA. The cell and the cascode bias draw 0.71 mA, 0.65 mA more than the old cell,
   and stage 1 itself draws 0.23 mA less at tt (see the supply note).

Twelve reference fingers left 4.7 %
   The first redesign used 12 reference fingers with a 1:4 PMOS mirror. Seeds 1 to 20 gave 3.8 %
   on the schematic but 5.5 % on the extracted core, and 80 seeds gave 4.7 % on both: a 20-sample
   sigma moves by about 16 % from one draw to the next, and the extracted netlist orders its
   devices differently, so it draws differently. With the reference's own mismatch removed
   (its mult raised, which only the mismatch term reads) the schematic gave 1.3 %, so the
   reference still carried 4.5 % of it. Twenty fingers bring that to about 3.5 %.

A multi-finger reference widened the corner spread
   Four copies of the cell in parallel cut the stage-1 current sigma to 6 %, but the midscale gain
   spread from ss_hot to ff_cold grew from 5.85 to 6.53 dB on the schematic. The kit scales a
   corner's threshold shift by factors in 1/W and 1/(W·L) of the whole instance, so at ss and ff
   the single 2 um reference shifted about 7 mV more than the 224 um input device. That
   difference gave stage 1 about 9 % more current at ss_hot and less at ff_cold, against the
   stage-2 gain. A reference of several fingers shifts as the input does, and loses it. The
   supply fix below narrowed the spread by more than was lost.

Stage-1 current followed the supply
   With the cascode gate on vdd the input device's drain sat one gate-source drop below vdd, and
   DIBL at L = 0.15 um moved the stage-1 current by 13 % for each 0.18 V (3.18, 3.63 and 4.09 mA
   at 1.62, 1.8 and 1.98 V at tt). ff_cold, at 1.98 V, therefore ran 27 % above its current at
   1.62 V, which widened the gain spread at its top end and cost compression there. The cascode
   gate now comes from a stack of one input finger and one cascode finger fed from the cell, so
   the input's drain sits at the reference's drain voltage, decoupled by a 4 pF MIM. The
   midscale spread from ss_hot to ff_cold fell from 6.60 to 5.52 dB on the schematic, and the
   ff_cold stage-1 current from 2.97 to 2.34 mA.

Stage 2, slices and bias
------------------------

Gain sigma at ff_cold from the slice bias
   With the stage-1 bias matched, the midscale gain at ff_cold still had a sigma of 0.31 dB over
   20 seeds on the schematic. Removing the mismatch of one group at a time (each device's mult
   raised) put 0.20 dB on the constant-gm cell, 0.16 dB on the slice replica and its PMOS mirror,
   and 0.20 dB on the PMOS master, whose two lvt fingers (16/0.5 um) carry a threshold sigma near
   4 mV. The master is now eight fingers at the same 7 uA a finger, with its sink and cascode
   resistor scaled with it, so every current that it mirrors is unchanged for 42 uA more. The
   extracted core then gives 0.17 dB over seeds 1 to 20 and 0.27 dB over 40 other seeds at
   ff_cold. The single replica finger stays: a second one costs 140 uA.

PMOS replica master out of saturation at ss_cold
   The regular-threshold PMOS master of the slice replica left no drain headroom at 1.62 V and
   -40 C. It is now an lvt PMOS.

Generated cascode bias failed at 1.62 V
   A cascode bias generated from a diode stack could not fit under 1.62 V with the slice's
   input device and the tank drop. The switches now drive each cascode gate line to vdd when
   the group conducts and to ground when it does not.

Range step and gain missed at tt
   The first slices gave a 13.1 dB range step and 1.2 dB too little gain at tt. Narrower
   cascodes moved their pole away from the band, and with the gate lines at vdd the step is
   12.0 dB.

Loss in the stage-2 input divider
   The AC coupling from stage 1 into the slice gates divided the signal against the gate
   capacitance. A 16 pF input block and 8 um fingers brought the loss under 0.2 dB.

Slice current follows vdd
   The replica does not track the supply, so the slice current moves by -3 % to +6 % between
   1.62 V and 1.98 V. The trim absorbs this, and it is left as it is.

First DAC step at 0.285 dB by construction
   With 30 slices always on, the first step is 20·log10(31/30) = 0.285 dB, so extraction and slice
   mismatch could take it past 0.3 dB. The base group has 32 slices, so the first step is 0.267 dB
   and the span 5.93 to 5.99 dB. The 20-seed run of ``make dac-mismatch`` gives 0.274 dB at worst.

Narrow slices compressed early
   4 um slices at the old current gave -19.55 dBm at ff_cold, 1.6 dB worse than their gain
   explains, because they run near velocity saturation. The slices are 3.5 um at 140 uA.

Samples ran out of code at the end corners
   ``make trim-mismatch`` at ss_hot (extracted core, 8 seeds, circuits of ea6ffba) ended three
   seeds at 11111, one of them at 14.47 dB, and 20 samples of the dac bench on the circuits of
   b60f360 gave code 11111 at ss_hot a mean less three sigma of 14.27 dB and code 00000 at
   ff_cold a mean plus three sigma of 17.65 dB. Both rows together need six sigma of the end
   corners' untrimmed gain to fit in about 1.9 dB of code. The untrimmed gain's sigma was
   0.42 dB at ss_hot and 0.95 dB at ff_cold, from the stage-1 bias mismatch, so no centring
   could hold both. With the bias matched, the cascode gate taken from the replica stack and the
   eight-finger master (notes above), the sigma is 0.09 dB at ss_hot and 0.17 dB at ff_cold over
   seeds 1 to 20, and the nominal midscale spread from ss_hot to ff_cold is 4.68 dB, down from
   5.01 dB. The matched cell left stage 1 about 0.2 mA lighter at tt, so the stage-1 load went
   from 127 to 134 ohm (strip length 1.45 to 1.61 um), which brings the nominal tt trim back
   to code 01101. The extracted core then gives 15.08 dB for code 11111 at ss_hot and 14.72 dB
   for code 00000 at ff_cold at three sigma (``signoff run signoff/nemtrim.toml`` on a fresh
   clone of a1dfb15), and the low-range compression point at ff_cold is -19.05 dBm on the
   nominal sample and -18.65 to -19.30 dBm over 8 seeds.

Trim loop
---------

Controller clocked twice on one edge
   In the first whole-circuit trim, done never rose. The input bridge had an unknown band
   between its low and high thresholds, and a clock edge that crossed it in several 15 ps time
   steps gave two rising edges to the logic. Both thresholds of the input bridge are now at half
   the supply, so each edge is seen once.

Detectors need 1.8 us after en
   The startup bench gave t_ready of about 1.7 to 1.9 us at the four corners, set by the DC
   level of the detector followers, not by the bias. The trim bench launches trim_start 2 us
   after en.

Comparator decided wrongly 0.5 mV from its offset
   With a strobe on every 50 ns clock, 5 of 20 mismatch samples at tt gave the wrong decision
   0.5 mV either side of the offset found on the ramp. The controller strobes only every fourth
   clock (200 ns), so the bench now strobes the same way, which cleared tt. A 1 ns time step also
   gave wrong decisions, so the ramp runs at 0.1 ns.

Comparator threshold moved with its last decision
   At ss_hot one sample still decided wrongly 0.5 mV from its ramp offset. Its decisions
   alternated over a 1 mV band of input, while the same comparator driven from a stiff source
   flipped cleanly. The comparator input sat behind the detector's 10 kohm ripple filter with
   only 0.1 pF, so the kickback of each decision moved the input during the next evaluation. The
   filter is now 2 kohm and 0.2 pF and the hold cap 1.0 pF, so the hold cap takes the kickback.
   The detector time constant went from 19 to 22 ns down to 15 to 20 ns at tt. The ripple rose
   from 0.7 to about 1.0 mV peak-to-peak, above the plan's 0.6 mV. Its period (0.4 ns or less)
   is short against the comparator's 5 ns decision, and the trim bench at the four corners is the
   run that shows its effect on the reached gain.

Controller missed a short en low
   A low of en that fell between two rising clock edges, or came while the clock was stopped,
   never reached the two-flop synchroniser, so the trim went on with the bias powered down. A
   flop that en clears at once and the next rising edge sets now sits ahead of the
   synchroniser.

done still high at E0 of a re-trim
   done was cleared only after E0, so a user who launched trim_start on one edge and sampled done
   at the next saw the earlier trim's done. done is now also held low by a start that has been
   seen but not yet taken, which lowers it within the launching period.

Comparator slow at ss_cold
   At ss_cold the comparator takes 11.6 to 12.9 ns to decide 0.5 mV, against the plan's 10 ns.
   The strobe stays high for 25 ns and the controller reads the answer at the next falling edge,
   so the decision is settled well before it is used, and the comparator is left as it is. The
   preamplifier that came later (see below) brought it to about 2 ns.

Decision threshold far off under mismatch
   With mismatch on, the whole-circuit trim landed at 12.98 and 12.08 dB at tt (seeds 1 and 2).
   The comparator's 32/3 um PMOS pair switched about 0.8 pF of gate every strobe into a 2 kohm and
   0.2 pF ripple section whose resistor and MIM are small and poorly matched, so the common-mode
   kickback became a differential error of several millivolts at the decision. The comparator now
   has a continuous-time preamplifier with a constant 12 uA tail (160/3 um pair, 50 kohm loads)
   ahead of its latch, and its gates sit straight on the detectors' hold caps with no resistor
   between. The same seeds now trim to 15.33 and 14.75 dB.

Detectors still settling through the trim
   The 2 uA detector bias charged the coupling and mirror capacitance through about 160 kohm, so
   the outputs rose by 2 to 3 mV between the bit-4 and bit-0 strobes. The bias is 32 uA, the
   gate feeds 5 kohm and the coupling caps 2.7 pF, so the gates settle with a 60 ns time constant.
   The trim bench reads 0.04 mV of drift on the reference detector at tt, and the trim starts 1 us
   after en instead of 2 us.

Detector slope near 2.3 mV/dB, not 4
   A weak-inversion follower with its body at vss shifts its output by about
   Ut·ln I0(A/(n·Ut)), which at 50 mV of gate amplitude is 2.3 to 2.9 mV/dB at tt and less when
   hot. The earlier bench's 3.6 mV/dB could not be reproduced. Larger followers load the coupling
   divider and lower the slope further (1.3 mV/dB for 96/1 um), so they stay at 128/0.5 um. The
   offset budget is therefore held in dB (decision_offset), not in millivolts.

Hold cap too small for the preamplifier
   With 0.6 pF hold caps the ripple reached 14 mV and the slope fell to 1.1 mV/dB, because the
   preamplifier's gate capacitance goes to its common source, which follows the ripple. The hold
   caps are 1.2 pF.

Preamplifier tail without headroom
   A standard PMOS pair needs about 1.15 V of source-gate drop, which left the tail 0.12 V at
   ss_cold. The pair's wells are tied to its common source. The lvt PMOS was rejected because its
   matching coefficient is nearly twice the standard device's.

Latch starved at ss_cold
   With 80 kohm preamplifier loads the latch gates sat at 0.48 V at ss_cold and +0.5 mV took
   23.8 ns. The loads are 50 kohm (2.8 ns).

Latch kickback through the preamplifier
   A 32/1 um latch pair kicked the hold nodes by 3.5 mV each strobe through the preamplifier's
   gate-drain capacitance. The latch pair is 16/1 um with 0.4 pF on each preamplifier output
   (1.2 mV).

Decision path at 0.57 dB at ss_hot
   With one preamplifier stage the decision bench gave an offset sigma of 0.57 dB at ss_hot over 8
   seeds, against the 0.5 dB limit. Resistor loads to vss cap a stage's gain at its output level
   over n·Ut, and a higher level starves the latch at ss_cold. A second preamplifier stage at the
   same output level (48/1.5 um pair, 50 kohm loads, 12 uA) now sits ahead of the latch, with the
   0.4 pF kickback caps on its outputs. The sigma is 0.24 to 0.39 dB over the five corners.

Detector time constant at ss_hot_rhigh
   With the second preamplifier stage the detector bench read 26.2 ns at ss_hot_rhigh (nominal)
   against 23.3 ns before, and the plan's 25 ns. The slower edge is the rising one, which the
   follower's own transconductance, I/Ut, sets against the hold cap and the preamplifier's gate
   capacitance. Attempts, each a nominal detector bench run at ss_hot_rhigh:

   1. More capacitance on the first-stage outputs: no change, and the step is read without
      strobes, so kickback is not the cause.
   2. Hold caps of 1.0 pF in place of 1.2 pF: 24.2 ns, with 8.4 mV of ripple in place of 7.1 mV
      and a lower slope.
   3. Sinks of 6 uA in place of 4 uA: 18.3 ns, but the ripple grew and the slope fell from 2.22
      to 2.15 mV/dB, so the decision bench's sigma at ss_hot (8 seeds) rose from 0.486 to
      0.502 dB, past the 0.5 dB row.

   Fix: sinks of 8 uA with 2.4 pF hold caps, so the droop between peaks is that of 4 uA on
   1.2 pF while the transconductance doubles: 21.0 ns at ss_hot_rhigh and 18.2 ns at ss_hot,
   slope 2.28 mV/dB, ripple 4.2 mV, and a decision sigma of 0.476 dB at ss_hot over the same 8
   seeds (schematic detector pair and comparator).

Comparator slow out of the low range
   ``make trim-cases`` at tt: the trim started with the range pin low ended at 10000 in place of
   the plain trim's 01101. Before E0 the output tone is 12 dB down, vdo - vdr sits near -9.8 mV
   and drives the second preamplifier stage to about -190 mV. Its 50 kohm loads with 0.4 pF kick
   caps and the latch gates made a pole near 35 ns, so 100 ns after E0, at the bit-4 strobe, the
   stage still read -20 mV while the detectors already gave +0.9 mV, and bit 4 was kept. A step
   test (tone from -12 dB to +0.4 dB, strobe 100 ns later, tt, nominal) decided wrongly with the
   caps and rightly without them; +0.2 dB is still decided wrongly, which costs at most about
   that much gain. The caps are gone: the first stage keeps the latch's kick off the hold caps,
   and the decision bench (8 seeds) gives a sigma of 0.31 dB at tt and 0.43 dB at ss_hot in
   place of 0.34 and 0.48 dB, with the mean threshold at -0.33 mV in place of -0.60 mV at
   ss_hot. The comparator's decision at 0.5 mV takes 5.0 ns at ss_cold in place of 2.0 ns.

Reference detector moved by range and code changes
   ``make trim-cases`` at tt: the trim started in the low range and the re-trim after a trim
   without the reference tone reach the plain trim's code, but the reference detector moves 1.15
   and 0.91 mV between the bit-4 and bit-0 strobes, against the 0.4 mV of detector_drift. The
   traces of the plain trim show the same move at every code change (vdr 1.1 mV down 100 ns after
   the bit-4 decision, back within about 200 ns), so the first suspect, the comparator's input
   pair, was only part of it. A test deck with both detector tones held equal and the amplifier
   quiet (extracted core, tt, nominal) moved vdo and vdr together by 1.0 mV at a range change
   and by -1.0 mV at a code change, with idet kicked by 2.2 mV. The core's schematic moved them
   by 0.02 mV, so the coupling was in the drawing (the drawn core's note on bias columns below).
   With the bias columns moved, ``make trim-cases`` passes every case: the reference detector
   moves 0.34 mV in the low-range start and 0.24 mV in the re-trim from 00000.

Power above 20 mW on a sample trimmed high (open)
   ``make trim-mismatch`` on the circuits of a1dfb15 trims tt seed 7 to code 10010, 0.75 dB
   high, and that sample draws 20.42 mW at its code against 20 mW; the other seven draw 18.43
   to 19.67 mW. The matched stage-1 bias draws 0.88 mW more at tt than the one-finger cell did,
   which left the nominal trim at 19.51 mW, and each code above it adds about 0.25 mW, so a
   sample trimmed more than about two codes high passes the limit. The post-trim sigma of
   0.40 dB at tt is about 1.5 codes, twice what the decision bench's 0.18 dB gives. Not mended
   yet: the power needs about 0.6 mW more margin, or the trim deck's decision spread has to
   come down to the decision bench's.

Decision error of 0.35 dB over 20 samples
   The decision bench drew seeds 1 to 8 at every corner and gave 0.17 to 0.22 dB, while the
   transistor trims spread by 0.38 to 0.41 dB. Over seeds 1 to 20 the same bench gave 0.345 dB
   at tt: the eight shared seeds had detector offsets of one sign. Removing the mismatch of one
   group at a time (its mult raised, which only the mismatch term reads) put 0.246 dB on the
   comparator (0.556 mV at the detector outputs, slope 2.28 mV/dB) and 0.187 dB on the detector
   pair (0.435 mV). Within the comparator the preamplifier pair carried 0.45 mV, the second stage
   0.28 mV and the first-stage loads 0.20 mV, and within the pair the followers carried 0.42 mV.
   Every one of them is set by area, so the followers, the coupling caps, both preamplifier pairs
   and the loads were enlarged (notes below). The decision bench, with the amplifier's port on
   rfout, then gives 0.194 (tt), 0.248 (ss_hot), 0.223 (ss_hot_rhigh), 0.170 (ss_cold) and
   0.167 dB (ff_cold) over seeds 1 to 20, against the row's 0.3 dB, with a detector offset of
   0.31 mV and a comparator offset of 0.28 to 0.35 mV. The hot corners stay above the 0.2 dB aim
   because the slope falls from 2.15 mV/dB at tt to 1.85 mV/dB at ss_hot.

Body tied to the follower's source (attempt)
   With each follower's body on its own source, as an isolated p-well allows, the decision bench
   read a slope of 2.54 mV/dB in place of 2.28 and a detector offset of 0.516 mV in place of
   0.435 mV, so the sigma moved only from 0.345 to 0.335 dB (tt, 20 seeds, no p-well junction
   modelled). The follower's own offset grows with the slope, and the slope grew by less than n.
   Not built.

Comparator offset cancellation (not built)
   The scheme considered stores the preamplifier's output offset on two 1 pF MIMs between the
   second stage and the latch gates. An az line from the controller is high while no trim runs
   and from the falling edge that registers each bit to the next falling edge (E2.5 to E3.5 after
   bit 4). It shorts the two hold nodes with one NMOS switch and holds the latch gates at vss. It is released 125 ns before the next strobe (75 ns before bit 4's, at E0.5), and a
   disturbance it leaves on the hold nodes is proportional to vdo - vdr, so it does not move the
   threshold. A prototype in a scratch copy, with az 25 to 50 ns after each of the decision
   bench's 100 ns strobes, spread the thresholds by 3.6 dB (tt, 20 seeds). The preamplifier's two
   poles of 25 to 50 ns could not settle from the previous decision's overdrive within the az
   window, and the latch's kick reached the second stage through the series caps (sp rose by
   0.45 V at each strobe). Cancellation needs a preamplifier that settles in a few nanoseconds,
   which its area does not allow at these currents, so the sizes were raised instead.

Larger preamplifier slowed the search
   With the second-stage pair at twice its area and 50 kohm loads, the first stage's output pole
   moved to about 50 ns. The decision bench, which strobes every 100 ns, then decided on a
   preamplifier that had not recovered from earlier steps: seed 20 at ss_hot ended with vdo - vdr
   at 0.09 mV, while its first stage crossed zero at 0.58 mV. Both stages now run twice the tail
   current (1:6 mirrors of the comparator bias, about 22 uA) into 25 kohm loads, with the same
   gain and output level and half the pole. A search strobed every 200 ns, as the controller
   strobes, then ends within one or two 0.016 dB steps of the 100 ns search at every seed (ss_hot,
   seeds 1 to 20). A preamplifier pair of four times the area (640/3 um) with 4 pF hold caps and
   20 uA sinks slowed again and spread the comparator's offset to 0.48 mV, so it was not kept.

Detector time constant of 27 ns
   The larger followers and the larger preamplifier gates on the hold nodes took the detector
   bench's time constant to 26.9 ns at ss_hot_rhigh, against 25 ns. Five sink units gave 22.2 ns
   and six 19.5 ns, so each sink is six units (about 11 uA). The ripple is 7 to 9 mV, about
   twice the earlier, because the follower's gate-source capacitance doubled.

Reference detector drifting through the trim
   With 5.4 pF coupling caps the trim bench at tt read 0.49 mV of reference-detector drift
   between the bit-4 and bit-0 strobes, against 0.4 mV. idet charges both coupling caps through
   rtop and the mirror diode, about 10 kohm, so the gates settle with a tail near 120 ns, twice
   the earlier. The trim started 1.04 us after en. It now starts at the datasheet's t_ready,
   1.7 us after en, as a user starts it.

Trim spread wider than the decision bench at tt and ff_cold (open)
   ``make trim-mismatch`` on the resized path gives post-trim sigmas of 0.35 dB at tt, 0.25 dB
   at ss_hot and 0.28 dB at ff_cold over seeds 1 to 8, against decision_offset's 0.19, 0.25 and
   0.17 dB over seeds 1 to 20. At tt and ff_cold the ratio lies outside the band that two draws
   of one spread give in 90 % of cases (0.54 to 1.59). Seed 7 carries it at every corner: it
   trims 0.88 dB high at tt and 0.62 dB high at ff_cold. To find out whether the circuit adds an
   offset that the bench lacks, the trim deck's netlist was run from its operating point with en
   high, the controller held in reset at code 10000 and both tones on, over seeds 1 to 40 at tt.
   The pair's offset at equal amplitude (vdo - vdr less 2.22 mV/dB times the tone ratio at the
   pins) has a sigma of 0.43 mV there, and it follows the static offset without tones seed by
   seed. The static offset is the followers' threshold difference plus 0.04 mV for each 0.1 % of
   sink mismatch, with the same two coefficients in the decision bench's netlist, where 80 seeds
   give 0.34 mV and seeds 1 to 20 give 0.31 mV. The tones, the ports and the amplifier's second
   harmonic on rfout (4.0 to 4.6 %, nearly the same at every seed) add nothing that shows.
   The two netlists take different draws, and seed 7 of the trim deck draws a follower pair
   0.80 mV apart (about 2.1 sigma) with a comparator offset of the same sign. Its traces show the
   latch keeping bit 0 with +5.9 mV between sp and sn, because its input pair drew 6.6 mV apart
   (3.2 sigma of a 16/1 um pair). The resized preamplifier has a gain near 20 in the circuit
   (4.6 and 4.4 a stage, moderate inversion at twice the current), not 36, so the latch now
   adds about 0.13 mV sigma at the input (decision bench, seeds 1 to 20, latch mismatch removed
   by raising its mult). A larger latch pair is the next lever and was not tried. The nominal circuit
   also reads -0.20 mV at equal amplitude, about -0.09 dB, which the bench does not show.

Post-trim gain sits below 15 dB
   The larger coupling caps load refin with about 0.54 pF, so the reference tone falls from
   56.2 to 54.9 mV at the pin, and the trim, which sets rfout equal to refin, lands at 14.85 dB
   on the nominal sample at tt in place of 15.0 dB. The trim-mismatch means are 14.95 (tt), 14.82
   (ss_hot) and 14.90 dB (ff_cold). The model targets 15 dB and does not see the reference pin's
   loading, so its means sit 0.13 to 0.19 dB above the transistors'.

Run time of the decision and model runs
   On one thread at tt (nominal) the decision deck takes 32,352 time points and 98,433
   iterations, 15.7 s on a loaded machine. A model run at tt took 12.3 s with one other
   simulation on the machine (2.8 s the block deck, 9.5 s the decision deck) and 23.4 s with
   eight runs side by side. The trim's transient now runs
   to 2.95 us in place of 2.25 us because the trim starts at t_ready: 632 to 656 s a run at tt
   with eight runs side by side, against 547 s for the shorter transient. The sink fault now
   reruns model_trim_nominal, five runs in place of the eighty of model_trim_spread.

Controller
----------

en low late in a trim committed the code
   An en low that began between E16 and E18 reached en_sync only at E18 or later, so the E18
   strobe still ran and E18.5 copied the trial register to code and raised done from decisions
   taken while the amplifier powered down. The new sweep of the directed testbench and the sar
   bench (en dropped at every half period from E0 to E19) failed for drops from E16 to E17.5.
   A flop (en_held) now takes the en catch flop at E0 and clears at any later rising edge that
   finds it low, and E18.5 commits only while it is high. A low that starts after the bit-0
   strobe at E18 finds all five decisions taken and lets the trim complete.

Flow clock read as picoseconds
   The stock flow reads the SDC's clock period for ABC and takes it as picoseconds, so 50 ns
   would have been 50 ps. The configuration sets ABC_CLOCK_PERIOD_IN_PS to 50000.

Flow slack read as zero
   sta::worst_slack_cmd returns seconds, which printed as 0.0000 ns. The timing script uses
   sta::worst_slack -max and -min.

Drawn core
----------

These come from the extracted core (Magic, capacitance only).

Slice nodes on a long shared column
   The first wiring took every slice group's cascode source to a long shared column, which put
   110 to 270 fF on each slice node, so the small groups gave too little gain and the largest DAC
   step was 0.381 dB. The cascode sources now drop into the slice array's own channel, the nodes
   carry 11 fF (x0) to 195 fF (x5) and the step is 0.26 to 0.28 dB.

RF nets on the long port column
   With the RF nets in the column that carries the ports, the core bench read 6.12 dB of noise at
   ss_hot_rhigh. They now run in short columns beside stage 1 and its MIMs.

Contacts too close to the gate
   mcon columns as long as the li strip put met1 0.135 um from the gate. The mcons are kept inside
   the licon span.

Contacts in the guard-ring corners
   licon and mcon spacing errors at the tap-ring corners. The corners carry no contacts.

Drain bar short on packed devices
   The drain bar stopped short of the last drain on packed devices, which broke LVS. It now spans
   every drain.

Netgen ignores a parameter passed to a subcircuit
   The slice line drivers were one subcircuit with a fingers parameter, which netgen read at its
   default of 1. They are written out as 24 devices with their sizes in the schematic.

Supply current with en low at ff, 85 C
   ``make crossings`` found started = 0 at ff, 1.62 V, 85 C with passives low and high: with en
   low the core drew 19.6 and 21.5 uA, against the startup bench's 10 uA, while the locked
   corners read 1.7 to 3.5 uA. An operating point with en low at ff, 1.62 V, 85 C, passives low,
   on the extracted core, put 17.4 uA of it in the slice line drivers: with en low every og and
   dump line sits low, so each line's pull-up PMOS (4 um a finger, 0.15 um long, about 1,000 um
   in all) is off with the whole supply across it, at about 17 nA/um. The pull-ups are now
   pfet_01v8_hvt, drawn with the kit's high-threshold implant: 2.1 and 4.0 uA with en low at
   those crossings (startup bench), and the noise figure, match and DAC steps at the five corners
   move by less than 0.01 dB.

Bias columns beside switching lines
   In the spine at the core's right edge the columns were in alphabetical order, which put the
   PMOS master's gates next to rngb (4.8 fF to pref) and ogs4 (3.9 fF to pbias). Each range or
   code change kicked the master, and with it the detector bias current, so both detectors moved
   by about 1 mV and recovered in about 200 ns (see the trim loop's note on the reference
   detector). The bias nets (pbias, pref, pgate, vb1, source, vg2, nref, iref, idet) now take the
   columns next to the supply columns. Their signed coupling to the lines that switch at a range
   change is 0.6 to 0.9 fF, and the same test deck moves the detectors by 0.06 mV at a range
   change and 0.08 mV at a code change. DRC, LVS and the planted layout fault pass.

Magic counts part of every MIM twice
   Magic adds about 0.09 fF/um² of met3 to met4 capacitance in parallel with each MIM, which the
   kit's own generator drawing also shows (28 fF on the gate-source MIM). It stays in the
   extracted netlist as a small pessimism.

Benches
-------

Compression bench stopped at the operating point by hand
   A hand run of the compression bench at ff_cold with a sampled header stopped in every seed on
   a BSIM4 parameter check (u0 and Pclm negative) of the merged dg1 line pull-down, six 1 um
   fingers as one device. ngspice had run without signoff's start-up file, which sets
   ngbehavior=hsa. Without the hs mode ngspice picks a multi-finger device's model bin from its
   total width (the 5 to 7 um bin here) while BSIM4 evaluates that bin at the finger width, where
   its mobility is negative. Through signoff the bench runs in every seed. The project's ngspice
   runner now refuses a log whose compatibility note lacks the hs and a modes, so a bench run
   without them stops by name instead of on a parameter check, or on wrong models.

Re-trim cases measured the wrong trim
   The first run of ``make trim-cases`` failed both re-trim cases with codes 00001 and 11110.
   The trim bench took every second rising edge of trim_start as a launch, so it read the first
   trim instead of the re-trim. The first trim itself ended one code off, because the absent
   tone came back 900 ns after its E0, in time for the bit-0 strobe. The bench now takes every
   launch, and the tone returns 1100 ns after the first trim starts (after its done), 200 ns
   ahead of the re-trim.

Trimmed gain measured on another sample
   The trim bench took S21 at the reached code from a separate AC deck. Mismatch draws follow the
   netlist order, so under mismatch that deck held a different amplifier. The AC now runs in the
   transient's own deck, with the code, range and en lines forced to the levels that the trim left.

Missing controller image went unnoticed
   With build/rtl/sar_cosim.vvp missing, ngspice only warned and the bench ran for 7 minutes
   before it reported that done never rose. The bench now stops before the transient.

High-range AC after a low-range start
   With the AC in the transient's deck, the trim bench held the range line at the level that the
   transient left. After a trim started with the range pin low, the controller returns the line
   to the pin when done rises, so the bench stopped on its own check that the AC ran in the high
   range. The bench now holds the range line high for the high-range AC.

Longer time step broke the co-simulation
   A 25 ps maximum step in the trim transient made ngspice step back in time, which the Icarus
   bridge refuses ("time reversal"). The step stays at 15 ps.

Extracted trim too slow
   Magic extracts every finger as a device, about 1,200 for the core's 130, and the trim bench on
   that netlist had not finished after 50 minutes at tt. The benches simulate the same extraction
   with its parallel fingers merged into multi-finger devices (nemtrim/fingers.py), which keeps
   every extracted capacitor. The trim then takes about as long as on the schematic.

Headroom probes lost on the extracted core
   The compression and trim-level benches read vds and vdsat by schematic device names, which
   extraction renumbers. They now find the devices by the nets they join (nemtrim/headroom.py).

Shortened decision search on unsettled steps
   Strobing the decision bench every 100 ns in place of every 200 ns, with each search step still
   applied 30 to 50 ns after its strobe, left only 50 ns for the detectors to settle before the
   next decision. The threshold moved by up to 0.08 dB against the 200 ns search at ss_cold (same
   netlist and seed). The step is now applied 12 to 22 ns after the strobe, once the comparator
   has decided, and the two searches agree within 0.03 dB at tt, ss_hot_rhigh and ss_cold.

Decision probes held too briefly
   The model runs the decision deck at every sample, and took 24 s a run at tt, 17 s of it the
   decision deck. Holding each slope probe for 100 ns in place of 150 ns, to start the search
   earlier, read the slope 5% low (2.155 against 2.277 mV/dB at tt): the detectors had not
   settled from the 0.5 dB steps. The probes now keep 150 ns each, start at -0.5 dB from the
   operating point so that no probe is spent on 0 dB first, and the search starts at 500 ns in
   place of 600 ns, with 50 ps steps. Over 8 seeds at tt, ss_hot and ss_cold the thresholds
   moved at most one search step (0.03 dB) and the slope 0.1%, and the deck takes 12 s in place
   of 16 s.

Comparator bench on a copy of the detector's output network
   The comparator bench drove the comparator through a hand copy of the detector's gate feed,
   follower, sink and hold cap, so its draws and any later change to detector_pair.sp missed it.
   It now drives the real detector pair with the two tones and searches their ratio, and the
   offset is the detector output difference at which the comparator flips.


Decision search too narrow for a large offset
   The decision search started at 2 dB and halved over eight strobes, so it reached only
   ±3.98 dB. With the planted reference-sink fault the threshold lies at -1.9 to -3.5 dB at tt
   and -2.8 to -5.3 dB at ss_hot (16 seeds), so 8 of the model's 80 runs found no threshold,
   printed nothing and the fault was not counted as caught. The search now starts at 8 dB over
   ten strobes and reaches ±15.98 dB with the same last step of 0.016 dB, and the deck runs to
   1.5 us. Over seeds 1 to 8 at tt the thresholds agree with the narrow search to 1e-5 dB. A
   pytest case runs the search against a comparator of known threshold at -11.7 to +13.9 dB.
   With the fault the model's post-trim spread leaves its limits at tt and ss_hot, every run
   giving a value (`signoff sim signoff/nemtrim.toml model --corner tt,ss_hot --samples 16` on a
   patched copy).

Model counted 30 slices always on
   nemtrim/model.py counted 30 + code slices, while stage 2 conducts 32 + code (the base group
   of 32 fingers is selected by en alone). The model's span was 6.16 dB against the circuit's
   5.88 dB, and at code 00000 it claimed 0.19 dB more reach than the circuit has. The model and
   the controller's bench now count 32 + code, and a pytest case reads stage2.sp and bias.sp,
   as lna_core wires them, and ties the count to the model.

One mismatch sample refused
   ``signoff sim signoff/nemtrim.toml trim --corner tt --samples 1`` stops with "--samples 0,
   or 2 or more", so seed 1 cannot be run alone. Run ``--samples 2`` with ``-j 2``, which gives
   the nominal sample and seeds 1 and 2 in about 20 minutes, and read the seed you need from its
   own folder (tt_sample_1).

Decision bench drove rfout from an ideal source
   The whole-circuit trim under mismatch (``make trim-mismatch``, extracted core, seeds 1 to 8)
   spread 0.38 to 0.41 dB, about twice the 0.17 to 0.22 dB that the decision bench gave over the
   same seeds. The bench drove both detectors from in-phase 25 ohm sources, while in the circuit
   the amplifier drives rfout. An AC run of the extracted core at tt (code 01100, with the
   mixer's 50 ohm and the detector pair on rfout) gives a source of 24.6 - 1.7j ohm and a tone
   125 degrees behind refin. At the other corners the source stays within 2 ohm and the phase
   within 19 degrees of tt. Over the nominal sample and seeds 1 to 4 at tt and ss_hot, turning
   the tone through 180 degrees moved the threshold by at most 0.06 dB, and a 40 - 10j ohm source
   by at most 0.09 dB. The bench now drives rfout through the port of tt, which ``make
   decision-port`` writes into benches/decision_port.sp. A pytest case fails when the extracted
   core's port leaves it by more than 2 ohm, 20 degrees or 0.02 dB of level. Over seeds 1 to 20
   at the five corners the port moves each threshold by at most 0.06 dB and the sigma by at most
   0.007 dB. The spread came from the draw, not from the ports: seeds 9 to 20 alone give 0.33 to
   0.50 dB. The port's bench gives (``signoff sim signoff/nemtrim.toml decision --corner
   tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold --samples 20 -j 3``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sigma, seeds 1 to 8 (dB)
        - Sigma, seeds 1 to 20 (dB)
        - Mean (dB)
        - Slope (mV/dB)
      * - tt
        - 0.18
        - 0.35
        - 0.08
        - 2.28
      * - ss_hot
        - 0.22
        - 0.43
        - 0.06
        - 1.97
      * - ss_hot_rhigh
        - 0.18
        - 0.36
        - 0.07
        - 2.09
      * - ss_cold
        - 0.17
        - 0.29
        - 0.06
        - 2.63
      * - ff_cold
        - 0.17
        - 0.29
        - 0.05
        - 2.64

Slope window held a strobe
   The decision bench's upper window (300.082 to 350 ns) held the strobe at 300 ns, so the
   comparator's kick entered decision_slope_mv_db, and every window spanned 49.918 ns, which is
   no whole number of 2.44 GHz periods. With the same source, the slope read 0.3 % low at tt,
   0.45 % at ss_hot and 0.8 % at ss_hot_rhigh (nominal). Every window is now the 50 ns
   (122 periods) before a strobe: 150 to 200, 350 to 400 and 550 to 600 ns for the probes and
   1550 to 1600 ns at the threshold. The +0.5 dB probe is held to 402 ns, so the search starts at
   600 ns and the deck runs to 1.6 us. At tt it takes 32,360 time points against 30,342, about
   12 s on one thread. The comparator bench's lower window held the same strobe. Its probes now
   follow the decision bench's, its search starts at 500 ns and it ends at 1.3 us. Its slope rose
   0.4 % at tt and its offset moved by less than 0.001 mV at the five corners (nominal).

Output tone started from a DC level
   The first emulated port put the amplifier's phase inside its sine, so in the operating point
   the source sat at -0.86 of its peak. The coupling caps held that level and released it through
   the detector bias after the start. At ss_hot_rhigh both detectors began 3 mV high and were
   still settling through the probes (vdr at 401.7, 399.2 and 398.8 mV in the three windows of
   seed 1), and the slope read 1.95 mV/dB in place of 2.09 mV/dB, with a sigma of 0.028 mV/dB
   over 20 seeds in place of 0.002 mV/dB. The port now holds its tone off in the operating point,
   which gives a slope sigma of 0.0014 mV/dB at ss_hot_rhigh.
