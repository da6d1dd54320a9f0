# nemtrim

nemtrim is the 2.4 GHz receive front end of a wireless microcontroller, designed at transistor level on SKY130. A two-stage low-noise amplifier takes the 50 ohm antenna port and drives the mixer's matched 50 ohm input, in a high and a low gain range 12 dB apart. An on-chip trim compares the output envelope with a reference tone and sets how many unit slices of the second stage conduct, so that the high-range gain lands at 15 dB within 1 dB at every corner.

Every block is transistors. The core (both gain stages, the steering pair, the bias mirror and the slice drivers) is drawn by layout/lna_core.py and simulated from its extraction, and the detectors, comparator and controller bridge are simulated from their schematics. The controller is SystemVerilog, checked by a self-checking Icarus bench and placed and routed by the stock OpenROAD flow. A Python model (nemtrim/model.py) gives gain against code, noise by the Friis cascade and the post-trim spread from block runs at each corner and sample. doc/datasheet.rst is the user guide with every figure and its source. signoff/pending lists every open item.

## Block diagram

```
               off-core coils            +------------------ lna_core ------------------+
rfin --+-- Lg -------------------------->| DC block, stage 1 (cascode CS)  --> Ld1 tank  |
       |              Ls to vss <--------| constant-gm bias                     |         |
   ESD, pad                              |                                      v         |
                                         | stage 2: 32 + code unit slices, 1:3 dump       |--+--> rfout
                                         | cascodes; iref mirror, slice replica and       |  |    (Ld2 tank)
                                         | gate-line switches                             |  |
                                         +-------------^--------------------^-------------+  |
refin ---------------------------> detector pair <-------------------------------------------+
                                         | out, ref             | code, range
                                         v                      |
                               StrongARM comparator --> trim controller --> code[4:0], done
                                         ^ strobe               ^ clk, rst_n, en, range, trim_start
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | Antenna port, 50 ohm, 2.40 to 2.48 GHz |
| rfout | output | Drives the mixer's matched 50 ohm input |
| refin | input | Trim reference tone, high impedance, terminated in 50 ohm on the board |
| iref | input | 20 uA reference current, sunk by the IP |
| clk | input | 20 MHz clock |
| rst_n | input | Active-low reset, released on clk. Sets code to 10000 and done low |
| en | input | High enables. Low powers the amplifier down and aborts a running trim, however short the low and whether or not clk runs. Code and done are kept |
| range | input | High selects the high range, low the low range. Forced high during a trim |
| trim_start | input | Launched on a rising clk edge. A low-to-high change starts a trim |
| code[4:0] | output | Result of the last completed trim, 10000 after reset |
| done | output | High once a trim has completed. Falls within the clock period in which trim_start rises, so a flop clocked at the next edge already samples it low |
| vdd, vss | supply | 1.62 to 1.98 V |

## Trimming

1. Raise en and wait t_ready, 1.7 us. The startup bench gives 0.98 to 1.58 us over the five corners in the run named under Results, set by the supply current settling within 1 %. The detectors settle within 1 us with both tones applied, and the trim bench starts its trim 1 us after en, earlier than you need to.
2. Apply -30 dBm at 2.44 GHz to rfin and -15 dBm, coherent, to refin.
3. Raise trim_start just after a rising clk edge. The next rising edge is E0.
4. Keep both tones until done rises, 19.5 periods (975 ns) later.

The controller decides the five bits MSB first in a trial register, four clocks a bit, and strobes the comparator once a bit (every 200 ns). The result is copied to code only when bit 0 is decided, so a trim aborted by en low leaves the last completed code in place.

## The drawn core

![lna_core as drawn](doc/lna_core.png)

layout/lna_core.py draws lna_core from the kit's layers with klayout.db: the stage-1 device and cascode with their MIMs and resistors, the constant-gm cell, the stage-2 slice groups with their output and dump cascodes in a common-centroid array with the slice replica and end dummies, the PMOS master beside its replica, the slice drivers and the coupling MIMs, each row in a guard ring. The core is 267 by 391 um. It passes the kit's KLayout DRC and Magic's full DRC with no error and matches its schematic in LVS (`signoff run signoff/lna_core.toml`). The coils, pad and ESD stay outside.

Magic extracts the core finger by finger, about 1,200 devices, and the whole-circuit trim on that netlist took about an hour a corner. The benches therefore simulate the same capacitance-only extraction with its parallel fingers merged into multi-finger devices (nemtrim/fingers.py), which keeps every extracted capacitor and takes about as long as the schematic. The core's own noise row (signoff/lna_core.toml) simulates Magic's netlist as it is.

## Results

Figures on the extracted core come from `signoff run signoff/lna_core.toml` and `signoff run signoff/nemtrim.toml` on a fresh clone of commit 83b3e2b (2026-12-23, after `make all`; 31 s and 1,372 s of wall time alone on 8 cores), the two runs that .ci/run makes. Both ended in SIGNOFF PASS: spec 25 of 25 items and faults 3 of 3 for nemtrim, and DRC, LVS, extraction, spec and the planted layout fault for lna_core. That run simulates lna_core from its extraction with the parallel fingers merged, and the detectors, comparator and controller bridge from their schematics. doc/datasheet.rst, generated from the same run by `make datasheet`, gives every row with its source.

The last column comes from the core's schematic, which carries no wire-load estimates: `signoff sim signoff/nemtrim.toml startup sparam noise compression dac trimlevel --schematic --samples 0` and `signoff sim signoff/nemtrim.toml trim --corner tt --schematic --samples 0`, both on the circuits of d29d81f. The circuit files have changed since only in their comments and in putting the bias master into a subcircuit of its own, with the same devices and sizes; the schematic runs were not repeated. The trim bench ran on the schematic at tt alone. The limits are the specification's; the power row holds at tt only, and the stretch and reported rows gate nothing. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives low), ss_hot_rhigh (1.62 V, 85 C, passives high), ss_cold (1.62 V, -40 C, passives high), ff_cold (1.98 V, -40 C, passives high).

| Row | Limit | tt | ss_hot | ss_hot_rhigh | ss_cold | ff_cold | Schematic |
|---|---|---|---|---|---|---|---|
| function_typical | 14 to 16 dB, tt | 15.04 |  |  |  |  | 14.83 (tt) |
| gain_high | 14 to 16 dB | 15.04 | 14.85 | 14.95 | 15.15 | 15.10 | 14.83 (tt) |
| gain_step | 10 to 14 dB | 12.15 | 12.06 | 11.94 | 12.05 | 12.30 | 12.26 (tt) |
| done_time | at most 1000 ns | 973.4 | 973.6 | 973.6 | 973.7 | 973.4 | 973.4 (tt) |
| power | at most 20 mW, tt | 18.63 |  |  |  |  | 18.62 (tt) |
| detector_drift | at most 0.4 mV | 0.021 | 0.013 | 0.001 | 0.053 | 0.099 | 0.006 (tt) |
| startup | 1 | 1 | 1 | 1 | 1 | 1 | 1, 1, 1, 1, 1 |
| noise_figure | at most 5.0 dB | 2.98 | 3.65 | 4.03 | 2.65 | 2.35 | 3.65 (ss_hot_rhigh) |
| input_match | at most -8 dB | -14.8 | -14.8 | -11.8 | -12.4 | -12.1 | -11.5 (ss_hot) |
| stability | at least 1.0 | 1.038 | 1.033 | 1.045 | 1.045 | 1.044 | 1.031 (ss_hot) |
| compression | at least -20 dBm | -17.8 | -16.8 | -17.0 | -18.6 | -19.4 | -19.1 (ff_cold) |
| dac_step | at most 0.3 dB | 0.260 | 0.262 | 0.264 | 0.261 | 0.262 | 0.268 (ff_cold) |
| trim_level_linearity | at most 0.2 dB | 0.060 | 0.043 | 0.068 | 0.087 | 0.090 | 0.048 (ff_cold) |
| detector_settling | at most 25 ns | 16.8 | 17.6 | 20.8 | 16.5 | 15.8 | no core in the bench |
| comparator_decision | at most 10 ns | 1.76 | 2.40 | 2.86 | 4.60 | 1.27 | no core in the bench |
| noise_figure_stretch | at most 3.5 dB, tt (stretch) | 2.98 |  |  |  |  | 3.65 (ss_hot_rhigh) |
| input_match_stretch | at most -12 dB, tt (stretch) | -14.8 |  |  |  |  | -11.5 (ss_hot) |
| untrimmed_gain | reported | 15.61 | 13.07 | 14.44 | 16.72 | 18.08 | 15.39, 12.54, 14.69, 17.03, 18.38 |
| dac_span | reported | 5.86 | 5.89 | 5.87 | 5.85 | 5.81 | 5.86, 5.87, 5.88, 5.87, 5.87 |

In that run the trims reached codes 13 (tt), 27 (ss_hot), 19 (ss_hot_rhigh), 8 (ss_cold) and 2 (ff_cold), with done 973 ns after trim_start at every corner; on the schematic the trim at tt reached code 13 as well. The detector and comparator benches use no extracted netlist (they take their bias from the bias master's schematic), so their figures are the same on either netlist.

Mismatch, model and controller rows from the same run:

| Row | Figure | Limit | Result |
|---|---|---|---|
| decision_offset | decision.decision_offset_db, sigma of 8 seeds | at most 0.5 dB | 0.23 (tt), 0.26 (ss_hot), 0.23 (ss_hot_rhigh), 0.22 (ss_cold), 0.23 (ff_cold) |
| detector_offset, detector_offset_mean | detector.offset_mv, 20 seeds at tt | reported | sigma 0.54 mV, mean 0.16 mV |
| comparator_offset, comparator_offset_mean | comparator.offset_mv, 20 seeds at tt | reported | sigma 0.52 mV, mean -0.02 mV |
| dac_step_mismatch | dac.max_step_db, 20 seeds at tt | at most 0.3 dB | 0.259 to 0.269 dB |
| model_noise_agreement | model.nf_error_db, nominal | at most 0.5 dB | 0.17 (tt), 0.16 (ss_hot), 0.28 (ss_hot_rhigh), 0.20 (ss_cold), 0.17 (ff_cold) |
| model_trim_spread | model.post_trim_gain_db, mean less and plus three sigma of 16 seeds | 12.5 to 17.5 dB | 13.94 to 15.63 (tt), 14.00 to 15.63 (ss_hot), 13.86 to 15.68 (ss_hot_rhigh), 13.99 to 15.60 (ss_cold), 13.38 to 17.08 (ff_cold) |
| logic_bench, logic_reset | controller bench failures | at most 0 | 0, 0 |
| logic_done_time | controller bench | at most 1000 ns | 975 ns |
| flow_violations, slack_slow, slack_fast | stock OpenROAD flow on the controller | 0; at least 0 ns | 0; 0.50 ns; 0.15 ns |

The planted faults were each caught: the DAC's bit order by dac_step (5.50 dB at ss_hot), the controller's commit flop by logic_bench (28 failures), the reference detector's sink drawn 7 um long by model_trim_spread (9.05 dB at ss_hot, six of the ten bounds outside), and lna_core's planted layout fault (dump_gate_line) by its LVS.

The drawn core alone (`signoff run signoff/lna_core.toml`, Magic's netlist as extracted): core_noise_figure 2.92 dB at tt, 3.67 dB at ss_hot, 4.08 dB at ss_hot_rhigh, 2.70 dB at ss_cold and 2.20 dB at ff_cold.

Longer records, each naming its run. The circuits and the layout are unchanged since each was made:

- doc/trim_mismatch.rst (`make trim-mismatch`, extracted core, run at ea6ffba): tt 8 seeds 14.47 to 15.64 dB, mean 14.95 dB, sigma 0.42 dB; ss_hot 8 seeds 14.43 to 15.19 dB, mean 14.73 dB, sigma 0.31 dB. Mean less and plus three sigma: 13.68 to 16.21 dB at tt and 13.81 to 15.65 dB at ss_hot, inside 15 ± 2.5 dB but not inside the aim of 15 ± 1 dB. Three ss_hot seeds end at 11111, one of them at 14.47 dB: at ss_hot the top code gives only about 0.4 dB above 15 dB on the nominal core (plot below), so a low-gain sample runs out of code. The stage-1 bias's mismatch and the trim's reach at the end corners stand in signoff/pending.
- doc/model_compare.rst (`make model-compare`, the model bench with the same eight seeds, extracted core, run at 1cd6c7f): model mean 14.89 dB and sigma 0.23 dB at tt, 14.90 dB and 0.23 dB at ss_hot, against 14.95 and 0.42 dB and 14.73 and 0.31 dB from the transistor trims. The two are compared by mean and sigma only: the model's decks and the trim deck draw different devices at one seed. The sampled noise column there is the spread between two draws, not the model's error; the nominal error is 0.17 dB at tt and 0.16 dB at ss_hot.
- doc/trim_cases.rst (`make trim-cases`, tt, extracted core, run at 566f297): all five cases pass. The plain trim, the low-range start, the re-trim from 11111 and the en toggle reach 01101 and 15.04 dB; the re-trim from 00000 reaches 01100 and 14.85 dB. The reference detector moves at most 0.34 mV between the bit-4 and bit-0 strobes (0.34 mV for the low-range start, 0.24 mV for the re-trim from 00000), inside detector_drift's 0.4 mV.
- doc/crossings.rst (`make crossings`, extracted core, run at 207b05f): every binding row that the block benches hold is met at the seven crossings. An earlier run found startup failing at ff, 1.62 V, 85 C, where the core drew 19.6 and 21.5 uA with en low against the startup bench's 10 uA; the slice line drivers' pull-ups are now high-threshold devices, and the core draws 2.1 and 4.0 uA there.
- doc/dac_mismatch.rst (`make dac-mismatch`, extracted core, run at 207b05f): largest step 0.269 dB over 20 seeds at tt (seed 18).

![High-range gain against trim code](doc/dac_gain.png)

The gain plot comes from `make plots` (the dac bench at the five corners on the extracted core, run at e89828d).

Failing rows, open cases and unbuilt parts stand in signoff/pending.

## Running it

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with the packages in requirements.txt, SKY130A under $PDK_ROOT, Magic, Netgen and KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, and signoff, the project's sign-off tool. The last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off.

Run the main job, the whole circuit trimming itself at the typical corner on the extracted core (about 7 minutes):

    python3 -m pip install -r requirements.txt
    make all
    signoff sim signoff/nemtrim.toml trim --corner tt

`make all` builds the controller's co-simulation image, draws the core (build/layout/lna_core.gds), extracts it with `signoff extract` and writes the merged netlist that the benches simulate (build/extracted/lna_core_merged.spice).

Pass the tests (pytest on the measurement code, then the controller testbench):

    make test

`signoff run signoff/lna_core.toml` checks the drawn core: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, the core's noise figure at the five corners and the planted layout fault. `signoff run signoff/nemtrim.toml` runs every bench at every corner on the extracted core, the mismatch runs, the model, the controller's bench and flow, and the planted DAC, model and controller faults, as CI does (.ci/run). It ends in SIGNOFF OPEN while any row that fails stands in signoff/pending.

These targets run longer records outside CI and write them into doc/:

| Target | Record | What it runs |
|---|---|---|
| `make trim-mismatch` | doc/trim_mismatch.rst | The trim bench with 8 fixed seeds at tt and ss_hot, with each sample's code and S21 |
| `make dac-mismatch` | doc/dac_mismatch.rst | The dac bench with 20 fixed seeds at tt, with each seed's largest step |
| `make crossings` | doc/crossings.rst | Every block bench at the seven crossings of process, supply, temperature and passives |
| `make noise-breakdown` | printed | Each device's share of the noise factor at tt and ss_hot_rhigh |
| `make trim-cases` | doc/trim_cases.rst | The whole-circuit cases at tt |
| `make layout-plot` | doc/lna_core.png | The drawn core from its GDS |
| `make plots` | doc/dac_gain.png | Gain against code at the five corners |
| `make datasheet RUN_NAME=...` | doc/datasheet.rst | The datasheet from the sign-off output in build/signoff (SIGNOFF_RUN) of a whole run, which RUN_NAME names, and the records in doc/ |
| `make datasheet-plots` | doc/datasheet_*.png | The datasheet's S-parameter, noise, compression, trim and mismatch plots |
| `make model-compare` | doc/model_compare.rst | The model bench with the trim-mismatch seeds at tt and ss_hot, set beside the transistor runs by mean and sigma |
| `make flow` | build/flow | The stock OpenROAD flow on the controller (the flow bench runs it too) |
| `make flow-plot` | doc/sar_controller.png | The routed controller from its GDS |

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit a block; nemtrim.sp is the top level |
| layout/ | The klayout.db script that draws lna_core |
| rtl/ | The trim controller and its co-simulation wrapper (SystemVerilog) |
| tb/ | The controller's directed Icarus testbench and its self-checking bench around a model of the analog path |
| flow/ | The stock OpenROAD flow's configuration, constraints and scripts for the controller |
| benches/ | ngspice decks, one a bench |
| nemtrim/ | Measurement code (S-parameters, noise figure, compression, worst corner, headroom devices, finger merge), the model, and the trim, model, sar and flow bench commands |
| tools/ | Scripts behind the make targets that record runs and plots |
| tests/ | pytest cases, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked rows and the pending list |
| doc/ | Design review, design notes, layout plot and the recorded runs |
