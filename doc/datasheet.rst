nemtrim datasheet
=================

nemtrim is the 2.4 GHz receive front end of a wireless microcontroller on SKY130. A two-stage
low-noise amplifier takes the 50 ohm antenna port and drives the mixer's matched 50 ohm input in
a high and a low gain range, 12 dB apart. An on-chip trim compares the amplifier's output tone
with a reference tone and sets how many unit slices of the second stage conduct, so that the
high-range gain lands at 15 dB within 1 dB at every corner. The trim needs no calibration data
and no register access: you supply two tones, raise trim_start, and read code and done 975 ns
later.

The amplifier's core (both gain stages, the steering cascodes, the bias mirror and the slice
drivers) is drawn, and every figure of the amplifier below is simulated on its extraction. The
detectors, the comparator and the controller bridge are simulated from their schematics, and the
controller itself is RTL in Icarus, placed and routed by the stock OpenROAD flow.

.. image:: lna_core.png
   :width: 45%

.. image:: sar_controller.png
   :width: 30%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - Antenna port, 50 ohm, 2.40 to 2.48 GHz. The gate coil (6.2 nH, Q 15), the source coil
       (0.7 nH) and the two drain tank coils (2.45 nH and 9.0 nH, Q 10) are outside the core.
   * - rfout
     - output
     - Drives the mixer's matched 50 ohm input.
   * - refin
     - input
     - Trim reference tone. High impedance, terminated in 50 ohm on the board.
   * - iref
     - input
     - 20 uA reference current, sunk by the IP.
   * - clk
     - input
     - 20 MHz clock.
   * - rst_n
     - input
     - Active-low reset, asynchronous, released on clk. Sets code to 10000 and done low.
   * - en
     - input
     - High enables. Low powers the amplifier and the trim loop down and aborts a running trim,
       however short the low and whether or not clk runs. Code and done are kept.
   * - range
     - input
     - High selects the high range, low the low range. Forced high during a trim.
   * - trim_start
     - input
     - A low-to-high change, launched on a rising clk edge, starts a trim.
   * - code[4:0]
     - output
     - Result of the last completed trim, 10000 after reset.
   * - done
     - output
     - High once a trim has completed. Falls within the clock period in which trim_start rises.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current at iref
     - 20 uA
   * - Clock
     - 20 MHz
   * - Band
     - 2.40 to 2.48 GHz, 50 ohm source and load
   * - Trim tones
     - -30 dBm at rfin and -15 dBm at refin, 2.44 GHz, coherent

Trimming
--------

1. Raise en and wait t_ready, 1.7 us. The startup bench gives the supply current settled within
   1 % by at most 1.61 us over the five corners, and the detectors settle within 1 us with both
   tones applied.
2. Apply -30 dBm at 2.44 GHz to rfin and -15 dBm, coherent, to refin.
3. Raise trim_start just after a rising clk edge. The next rising edge is E0.
4. Keep both tones until done rises, 19.5 periods (975 ns) later, then remove them. code holds
   the result and the range pin takes effect again.

The controller forces the high range at E0 and decides the five code bits MSB first in a trial
register, four clocks a bit. The comparator is strobed on rising E2, E6, E10, E14 and E18 and
each bit is registered on the falling edge half a period later. At 15 dB of gain both detector
inputs see 56 mV peak, and the comparator reports the output tone as the larger when the gain is
above the target, which clears the trial bit. Bit 4 settles for 100 ns after E0, which covers
the range change and a re-trim from either end code. The trial register is copied to code only
when bit 0 is decided at E18.5, and only if en stayed high through the bit-0 strobe.

Note that an en low that begins after the bit-0 strobe at E18 lets the trim complete, because all
five decisions were taken with the path powered. An en low at any earlier point aborts it, and
the DAC returns to the last completed code. A trim_start that rises while a trim runs is
ignored, and a level held high through rst_n or an en low starts nothing.

Performance
-----------

The table below lists every row of the specification and of the project's sign-off
configuration, with its limit, its value at each corner and the netlist behind it. Rows marked
reported or stretch gate nothing. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C,
passives low), ss_hot_rhigh (1.62 V, 85 C, passives high), ss_cold (1.62 V, -40 C, passives
high) and ff_cold (1.98 V, -40 C, passives high). A sampled row gives the statistic that it
holds, or the range of its samples where every sample must hold. The controller rows are
digital and are given at tt alone.

RUN_SENTENCE

.. include:: datasheet_figures.rst

Figures whose source is the extracted core come from Magic's capacitance-only extraction of the
drawn core with its parallel fingers merged (nemtrim/fingers.py). signoff's own table prints
these rows as met on the schematic, because the detector pair, the comparator and the controller
bridge in the same decks are schematics. The detectors and the comparator are clocked or
rectifying circuits, and ngspice has no periodic noise analysis, so the noise figure is the
amplifier's .noise alone, an estimate that leaves out the trim loop (which is idle once done
rises).

Plots
-----

S-parameters in both ranges at tt, codes 00000 and 11111:

.. image:: datasheet_sparams.png

Noise figure against frequency, high range, at the five corners:

.. image:: datasheet_noise.png

High-range gain against trim code at the five corners:

.. image:: dac_gain.png

Low-range compression from the transient power steps at tt:

.. image:: datasheet_compression.png

A whole-circuit trim at tt, from the trim bench:

.. image:: datasheet_trim.png

Post-trim gain under mismatch, transistors and model:

.. image:: datasheet_mismatch.png

PLOT_SENTENCE

Model
-----

nemtrim/model.py gives the amplifier's gain, noise figure and post-trim gain from a handful of
block figures. Its equations:

- Gain against code and range: G(code) = G1 + G2 + 20 log10(s (30 + code) / 46), where G1 is
  stage 1's available gain, G2 stage 2's transducer gain into 50 ohm at code 10000 (46 slices),
  and s is 1 in the high range and 0.25 in the low range, where the dump cascodes take three
  quarters of each slice's current. Stage 2's transconductance goes with the slices that conduct
  at one current density. The low-range share is the design ratio, not a simulated figure.
- Noise figure by the Friis cascade: F = F1 + (F2 - 1) / G1, with G1 as an available gain and F2
  taken from stage 1's output impedance as its source.
- Post-trim gain: the successive approximation runs MSB first from 10000 on the modelled
  high-range gain table. A trial bit is cleared when the gain exceeds 15 dB by more than the
  sample's decision threshold, and the post-trim gain is the modelled gain at the code reached.

The model bench (bench ``model``, nemtrim/model_bench.py) takes every parameter from block runs
that it makes at the corner and mismatch sample it is given, through the sign-off tool's header
and netlist, and reads nothing from another bench:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Where it comes from
   * - G1, F1, stage 1's output impedance
     - AC and .noise at 2.44 GHz of the stage1 subcircuit with its constant-gm bias, the pad, ESD
       and gate and source coils, from a noiseless 50 ohm port. The extracted capacitance on
       stage 1's nets is added inside the stage's subcircuit (the extracted core is flat, so its
       stages cannot be run alone). The output impedance comes from a probe current at d1.
   * - G2, F2
     - AC and .noise of the stage2 subcircuit with the bias block, the output coil and the
       detector pair and comparator on its output, driven from a source equal to stage 1's output
       impedance and loaded by 50 ohm, with the extracted capacitance on stage 2's nets.
   * - Decision threshold and slope
     - The decision bench's deck (benches/decision.sp): the detector pair and the comparator in
       one netlist with the bias master, fed from 25 ohm tone sources at the circuit's common
       mode, settled, with a successive-approximation search on the tone ratio.
   * - The amplifier's noise figure, for nf_error_db
     - .noise of the whole amplifier at 2.44 GHz, high range, code 10000, on the extracted core,
       as the noise bench drives it. The model never sees it, so nf_error_db is not zero by
       construction.

Run time: a model run took 23 to 25 s at tt on this machine with one to four other runs beside
it (``signoff sim signoff/nemtrim.toml model --corner tt --samples 0 -j 1``): about 7 s for the
stage and amplifier deck and 16 s for the decision deck. The decision deck alone took 11 s
when run by hand on a quiet machine.

The model's rows in the CI run named above: MODEL_ROWS

Model against transistors (doc/model_compare.rst, ``make model-compare``, extracted core): over
the same 8 fixed seeds at tt and ss_hot, the model's post-trim gain has mean 14.85 dB and sigma
0.25 dB at tt, against 14.95 dB and 0.42 dB from the whole-circuit trim of ``make
trim-mismatch``, and mean 14.90 dB and sigma 0.26 dB at ss_hot, against 14.73 dB and 0.30 dB.
The means agree within 0.2 dB. At tt the model's sigma is 0.60 of the transistors'. Two sets
of 8 samples drawn from one distribution give a sigma ratio between 0.51 and 1.95 nine times in
ten (F test, 7 and 7 degrees of freedom), and 0.60 has a two-sided p of 0.19, so these runs do
not show the two distributions apart; neither do they show them equal to better than that. A device's mismatch draw follows its place in the netlist, and the
model's decks and the trim deck hold different netlists, so the two are compared as
distributions, never seed by seed.

What the model leaves out:

- The low range is the design ratio of 0.25 in current, not a simulation; the transistor
  gain_step row gives 11.9 to 12.3 dB against the model's 12.0 dB.
- The stage runs and the whole-amplifier run draw different devices for one seed, so under
  mismatch nf_error_db reached 0.68 dB at tt and 0.84 dB at ff_cold in single samples
  (``signoff sim signoff/nemtrim.toml model -j 4``, 16 seeds at five corners), although the
  nominal figures stay within 0.28 dB. The row is held at the nominal corners.
- At ff_cold the code runs out at 00000 for high-gain samples: the model gives 14.48 to
  16.61 dB there over 16 seeds, with a mean plus three sigma of 16.84 dB against 17.5 dB. At
  ss_hot the top code gives 15.4 dB on the nominal core, so a low-gain sample ends at 11111.
