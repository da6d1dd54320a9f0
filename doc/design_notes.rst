Design notes
============

Each entry is a design failure met while the circuit was built: what failed, its cause and its
fix. Figures come from schematic simulations at the corner named.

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

Stage 2, slices and bias
------------------------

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
   so the decision is settled well before it is used, and the comparator is left as it is.

Benches
-------

Re-trim cases measured the wrong trim
   The first run of ``make trim-cases`` failed both re-trim cases with codes 00001 and 11110.
   The trim bench took every second rising edge of trim_start as a launch, so it read the first
   trim instead of the re-trim. The first trim itself ended one code off, because the absent
   tone came back 900 ns after its E0, in time for the bit-0 strobe. The bench now takes every
   launch, and the tone returns 1100 ns after the first trim starts (after its done), 200 ns
   ahead of the re-trim.
