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

1. Raise en and wait t_ready, 1.7 us. The startup bench gives 0.94 to 1.55 us over the five corners in the run named under Results, set by the supply current settling within 1 %. The detectors' gate bias settles last: a trim started 1 us after en saw the reference detector move 0.5 mV during the trim at tt, so the trim bench starts its trims 1.7 us after en, as you do.
2. Apply -30 dBm at 2.44 GHz to rfin and -15 dBm, coherent, to refin.
3. Raise trim_start just after a rising clk edge. The next rising edge is E0.
4. Keep both tones until done rises, 19.5 periods (975 ns) later.

The trim sets the gain at the supply and temperature at which it runs. At a held code the gain moves with both, so run the trim again whenever either has moved since the last trim.

The controller decides the five bits MSB first in a trial register, four clocks a bit, and strobes the comparator once a bit (every 200 ns). The result is copied to code only when bit 0 is decided, so a trim aborted by en low leaves the last completed code in place.

## The drawn core

![lna_core as drawn](doc/lna_core.png)

layout/lna_core.py draws lna_core from the kit's layers with klayout.db: the stage-1 device and cascode with their MIMs and resistors, the constant-gm cell with its 20 reference fingers split on either side of the stage-1 device between dummies, the stage-2 slice groups with their output and dump cascodes in a common-centroid array with the slice replica and end dummies, the PMOS master beside its replica, the slice drivers and the coupling MIMs, each row in a guard ring. The core is 324 by 406 um. It passes the kit's KLayout DRC and Magic's full DRC with no error and matches its schematic in LVS (`signoff run signoff/lna_core.toml`). The coils, pad and ESD stay outside.

Magic extracts the core finger by finger, about 1,200 devices, and the whole-circuit trim on that netlist took about an hour a corner. The benches therefore simulate the same capacitance-only extraction with its parallel fingers merged into multi-finger devices (nemtrim/fingers.py), which keeps every extracted capacitor and takes about as long as the schematic. The core's own noise row (signoff/lna_core.toml) simulates Magic's netlist as it is.

## Results

Figures on the extracted core come from `signoff run signoff/lna_core.toml` and `signoff run signoff/nemtrim.toml` as .ci/run makes them on a fresh clone of commit 4110e8c (2026-12-24, CI=true, empty HOME, alone on 8 cores): 30 s and 914 s of wall time, 966 s for the whole of CI. Both ended in SIGNOFF PASS: spec 29 of 29 items and faults 3 of 3 for nemtrim, and DRC, LVS, extraction, spec and the planted layout fault for lna_core. That run simulates lna_core from its extraction with the parallel fingers merged, and the detectors, comparator and controller bridge from their schematics, so signoff marks every nemtrim row as met on the schematic. doc/datasheet.rst, generated from the same run by `make datasheet`, gives every row with its source.

The last column comes from the core's schematic, which carries no wire-load estimates: `signoff sim signoff/nemtrim.toml startup sparam noise compression dac trimlevel stage1 --schematic --samples 0` and `signoff sim signoff/nemtrim.toml trim --corner tt --schematic --samples 0`, both on the circuits of 4110e8c (2026-12-24). The trim bench ran on the schematic at tt alone. The limits are the specification's; the power row holds at tt only, and the stretch and reported rows gate nothing. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives low), ss_hot_rhigh (1.62 V, 85 C, passives high), ss_cold (1.62 V, -40 C, passives high), ff_cold (1.98 V, -40 C, passives high).

| Row | Limit | tt | ss_hot | ss_hot_rhigh | ss_cold | ff_cold | Schematic |
|---|---|---|---|---|---|---|---|
| function_typical | 14 to 16 dB, tt | 14.85 |  |  |  |  | 14.88 (tt) |
| gain_high | 14 to 16 dB | 14.85 | 14.93 | 14.91 | 14.99 | 14.79 | 14.88 (tt) |
| gain_step | 10 to 14 dB | 12.13 | 12.06 | 11.94 | 12.03 | 12.27 | 12.26 (tt) |
| done_time | at most 1000 ns | 973.4 | 973.6 | 973.6 | 973.7 | 973.4 | 973.4 (tt) |
| power | at most 20 mW, tt | 19.57 |  |  |  |  | 19.82 (tt) |
| detector_drift | at most 0.4 mV | 0.024 | 0.061 | 0.089 | 0.064 | 0.144 | 0.013 (tt) |
| startup | 1 | 1 | 1 | 1 | 1 | 1 | 1, 1, 1, 1, 1 |
| noise_figure | at most 5.0 dB | 3.05 | 3.73 | 4.18 | 2.74 | 2.54 | 3.77 (ss_hot_rhigh) |
| input_match | at most -8 dB | -13.9 | -14.3 | -11.0 | -11.5 | -10.8 | -11.6 (ss_hot) |
| stability | at least 1.0 | 1.037 | 1.032 | 1.044 | 1.043 | 1.042 | 1.030 (ss_hot) |
| compression | at least -20 dBm | -17.8 | -16.8 | -16.8 | -18.3 | -19.0 | -18.5 (ff_cold) |
| dac_step | at most 0.3 dB | 0.259 | 0.261 | 0.263 | 0.260 | 0.261 | 0.268 (ff_cold) |
| trim_level_linearity | at most 0.2 dB | 0.056 | 0.041 | 0.063 | 0.082 | 0.078 | 0.038 (ss_cold) |
| detector_settling | at most 25 ns | 16.3 | 17.2 | 19.5 | 16.1 | 15.3 | no core in the bench |
| comparator_decision | at most 10 ns | 1.22 | 1.81 | 1.96 | 3.14 | 0.81 | no core in the bench |
| noise_figure_stretch | at most 3.5 dB, tt (stretch) | 3.05 |  |  |  |  | 2.84 (tt) |
| input_match_stretch | at most -12 dB, tt (stretch) | -13.9 |  |  |  |  | -14.5 (tt) |
| untrimmed_gain | reported | 15.41 | 12.86 | 14.06 | 16.36 | 17.51 | 15.24, 12.34, 14.41, 16.78, 17.89 |
| dac_span | reported | 5.84 | 5.88 | 5.85 | 5.83 | 5.76 | 5.84, 5.86, 5.87, 5.86, 5.85 |

In that run the trims reached codes 13 (tt), 29 (ss_hot), 21 (ss_hot_rhigh), 9 (ss_cold) and 3 (ff_cold), with done 973 ns after trim_start at every corner; on the schematic the trim at tt reached code 14. After done the tone at rfout stood -0.11 to +0.09 dB from the one at refin. The trims land 0.01 to 0.21 dB below 15 dB because the detector pair's input capacitance, about 0.54 pF, takes the reference tone at the refin pin from 56.2 to 54.9 mV, and the trim sets rfout equal to refin. The detector and comparator benches use no extracted netlist (they take their bias from the bias master's schematic), so their figures are the same on either netlist. The stage1 bench gives the stage-1 current of the nominal sample on the schematic as 3.41 mA at tt, and 2.34 mA (ff_cold) to 4.40 mA (ss_hot) over the five corners, as the constant-gm bias sets it; on the extracted core the sign-off run draws it at tt only, under mismatch (stage1_current below).

Mismatch, model and controller rows from the same run:

| Row | Figure | Limit | Result |
|---|---|---|---|
| decision_offset | decision.decision_offset_db, sigma of seeds 1 to 20, the same draws at every corner | at most 0.3 dB | 0.194 (tt), 0.248 (ss_hot), 0.223 (ss_hot_rhigh), 0.170 (ss_cold), 0.167 (ff_cold) |
| detector_offset, detector_offset_mean | detector.offset_mv, 20 seeds at tt | reported | sigma 0.31 mV, mean -0.15 mV |
| comparator_offset, comparator_offset_mean | comparator.offset_mv, 20 seeds at tt | reported | sigma 0.30 mV, mean -0.08 mV |
| dac_step_mismatch | dac.max_step_db, 20 seeds at tt | at most 0.3 dB | 0.258 to 0.279 dB |
| stage1_current | stage1.current_ma, sigma over mean of 20 seeds at tt | at most 0.05 | 0.030 |
| trim_reach_top | dac.s21_code31_db at ss_hot, mean less three sigma of 20 seeds | at least 14.5 dB | 14.92 dB |
| trim_reach_bottom | dac.s21_code0_db at ff_cold, mean plus three sigma of 20 seeds | at most 15.5 dB | 14.55 dB |
| untrimmed_gain_sigma | dac.gain_midscale_db, sigma of 20 seeds | reported | 0.12 (tt), 0.09 (ss_hot), 0.17 (ff_cold) dB |
| model_noise_agreement | model.nf_error_db, nominal | at most 0.5 dB | 0.18 (tt), 0.17 (ss_hot), 0.30 (ss_hot_rhigh), 0.21 (ss_cold), 0.19 (ff_cold) |
| model_trim_spread | model.post_trim_gain_db, mean less and plus three sigma of 16 seeds | 12.5 to 17.5 dB | 14.51 to 15.50 (tt), 14.25 to 15.50 (ss_hot), 14.32 to 15.48 (ss_hot_rhigh), 14.38 to 15.44 (ss_cold), 14.35 to 15.45 (ff_cold) |
| model_trim_nominal | model.post_trim_gain_db, nominal sample | 14.5 to 15.5 dB | 14.97 (tt), 14.94 (ss_hot), 14.83 (ss_hot_rhigh), 14.90 (ss_cold), 14.80 (ff_cold) |
| logic_bench, logic_reset | controller bench failures | at most 0 | 0, 0 |
| logic_done_time | controller bench | at most 1000 ns | 975 ns |
| flow_violations, slack_slow, slack_fast | stock OpenROAD flow on the controller | 0; at least 0 ns | 0; 0.50 ns; 0.15 ns |

The decision path's slope is 2.15 mV/dB at tt and 1.85 mV/dB at ss_hot (decision bench, nominal). Before the path was resized (circuits of 88d0442) the same 20 seeds gave decision_offset 0.35 (tt), 0.43 (ss_hot), 0.36 (ss_hot_rhigh), 0.29 (ss_cold) and 0.29 dB (ff_cold), with a detector offset of 0.44 mV and a comparator offset of 0.56 mV at 2.28 mV/dB.

The planted faults were each caught: the DAC's bit order by dac_step (5.49 dB at ss_hot), the controller's commit flop by logic_bench (28 failures), the reference detector's sink drawn 7 um long by model_trim_nominal (12.48 dB at tt and 10.97 dB at ss_hot, four of the five corners outside 15 ± 0.5 dB), and lna_core's planted layout fault (dump_gate_line) by its LVS.

The drawn core alone (`signoff run signoff/lna_core.toml`, Magic's netlist as extracted): core_noise_figure 3.00 dB at tt, 3.64 dB at ss_hot, 4.07 dB at ss_hot_rhigh, 2.65 dB at ss_cold and 2.53 dB at ff_cold.

Longer records, each naming its run, all on the circuits and layout of 4110e8c unless the line says otherwise:

- doc/trim_mismatch.rst (`make trim-mismatch`, extracted core, 2026-12-24): seeds 1 to 8 a corner, each with its code, S21, out/ref and vdo - vdr after done, and power. tt 14.64 to 15.75 dB, mean 14.95 dB, sigma 0.35 dB; ss_hot 14.46 to 15.06 dB, mean 14.82 dB, sigma 0.25 dB; ff_cold 14.60 to 15.52 dB, mean 14.90 dB, sigma 0.28 dB. Every sample ends within 15 ± 1 dB; two ss_hot seeds end at 11111 (15.00 and 15.05 dB) and no ff_cold seed at 00000. At ss_hot the 8-seed sigma agrees with decision_offset's within its sampling error; at tt and ff_cold it does not (ratios 1.80 and 1.68 against at most 1.59 in 90 % of draws), and seed 7 carries it: its follower pair draws 0.80 mV apart and it trims 0.88 dB high at tt. That stands in signoff/pending (trim-agreement). At tt seven seeds draw 19.20 to 19.97 mW at their codes and seed 7, at 10011, draws 20.75 mW against 20 mW: that stands in signoff/pending (power-mismatch).
- doc/model_compare.rst (`make model-compare`, the model bench with the same eight seeds, extracted core, 2026-12-24): model mean and sigma 15.10 and 0.18 dB at tt, 15.01 and 0.17 dB at ss_hot, 15.03 and 0.13 dB at ff_cold, against 14.95 and 0.35, 14.82 and 0.25, and 14.90 and 0.28 dB from the transistor trims. The sigmas agree within their sampling error at ss_hot only. The model's means sit 0.13 to 0.19 dB higher because it targets 15 dB and does not see the refin pin's loading. The two are compared by mean and sigma only: the model's decks and the trim deck draw different devices at one seed. The nominal noise-figure error is 0.18 dB at tt, 0.17 dB at ss_hot and 0.19 dB at ff_cold.
- doc/trim_cases.rst (`make trim-cases`, tt, extracted core, 2026-12-24): all five cases pass and reach 01101 and 14.85 dB. The reference detector moves at most 0.32 mV between the bit-4 and bit-0 strobes (0.32 mV for the low-range start, 0.26 mV for the re-trim from 00000, 0.08 mV for the re-trim from 11111), inside detector_drift's 0.4 mV.
- doc/crossings.rst (`make crossings`, extracted core, 2026-12-24): every binding row that the block benches hold is met at the seven crossings: noise figure at most 4.03 dB, S11 at most -10.06 dB, compression -19.02 dBm at worst, detector time constant at most 18.8 ns, comparator decision at most 2.45 ns, t_ready at most 1548 ns, and the core draws 3.0 to 8.0 uA with en low (1.0 to 4.0 uA before the detector pair and comparator grew). The stretch rows, held at tt alone, are printed there at every crossing and gate nothing.
- doc/dac_mismatch.rst (`make dac-mismatch`, extracted core, 2026-12-24): largest step 0.279 dB over 20 seeds at tt (seed 7).
- The decision path in the trim deck's own netlist, seeds 1 to 40 at tt (a scratch deck made from the trim deck with en high from the operating point, the controller held in reset at code 10000 and both tones on): the pair's offset at equal amplitude has a sigma of 0.43 mV and follows its static offset seed by seed, against 0.31 mV over seeds 1 to 20 and 0.34 mV over seeds 1 to 80 in the decision bench's netlist (design notes, "Trim spread wider than the decision bench"). The deck is not in the project.
- The stage1 bench over 80 seeds at tt (`signoff sim signoff/nemtrim.toml stage1 --corner tt --samples 80`, extracted core, circuits of a1dfb15, whose stage 1 and bias are those of 4110e8c): 3.14 to 3.85 mA, sigma over mean 3.9 %. On the one-finger reference the stage-1 current ran from 2.42 to 4.52 mA over 10 seeds (sigma over mean 15 % over 20 seeds, schematic).
- The dac bench over 40 other samples (`signoff sim signoff/nemtrim.toml dac --corner ss_hot,ff_cold --samples 40 --seed 3`, extracted core, 2026-12-24): untrimmed sigma 0.14 dB at ss_hot and 0.27 dB at ff_cold; code 11111 at ss_hot gives 14.78 dB at mean less three sigma and code 00000 at ff_cold 14.84 dB at mean plus three sigma, inside trim_reach_top's and trim_reach_bottom's limits.
- The compression bench at ff_cold over 8 seeds (`signoff sim signoff/nemtrim.toml compression --corner ff_cold --samples 8`, extracted core, circuits of a1dfb15, 2026-12-23): -18.65 to -19.30 dBm, sigma 0.23 dB, against -20 dBm; -19.05 dBm on the nominal sample (-19.00 dBm on the circuits of 4110e8c). Not rerun on the larger detector pair.

![High-range gain against trim code](doc/dac_gain.png)

The gain plot comes from `make plots` (the dac bench at the five corners on the extracted core of 4110e8c).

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
| `make trim-mismatch` | doc/trim_mismatch.rst | The trim bench with 8 fixed seeds at tt, ss_hot and ff_cold, with each sample's code, S21, tone ratio and detector difference after done, and power |
| `make dac-mismatch` | doc/dac_mismatch.rst | The dac bench with 20 fixed seeds at tt, with each seed's largest step |
| `make crossings` | doc/crossings.rst | Every block bench at the seven crossings of process, supply, temperature and passives |
| `make noise-breakdown` | printed | Each device's share of the noise factor at tt and ss_hot_rhigh |
| `make trim-cases` | doc/trim_cases.rst | The whole-circuit cases at tt |
| `make layout-plot` | doc/lna_core.png | The drawn core from its GDS |
| `make plots` | doc/dac_gain.png | Gain against code at the five corners |
| `make datasheet RUN_NAME=...` | doc/datasheet.rst | The datasheet from the sign-off output in build/signoff (SIGNOFF_RUN) of a whole run, which RUN_NAME names, and the records in doc/ |
| `make datasheet-plots` | doc/datasheet_*.png | The datasheet's S-parameter, noise, compression, trim and mismatch plots |
| `make model-compare` | doc/model_compare.rst | The model bench with the trim-mismatch seeds at tt, ss_hot and ff_cold, set beside the transistor runs by mean and sigma |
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
