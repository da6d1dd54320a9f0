# nemtrim

nemtrim is the 2.4 GHz receive front end of a wireless microcontroller, designed at transistor level on SKY130. A two-stage low-noise amplifier takes the 50 ohm antenna port and drives the mixer's matched 50 ohm input, in a high and a low gain range 12 dB apart. An on-chip trim compares the output envelope with a reference tone and sets how many unit slices of the second stage conduct, so that the high-range gain lands at 15 dB within 1 dB at every corner.

Every block is transistors. The core (both gain stages, the steering pair, the bias mirror and the slice drivers) is drawn by layout/lna_core.py and simulated from its extraction, and the detectors, comparator and controller bridge are simulated from their schematics. The model, the controller's flow and datasheet and some planted faults do not exist yet. signoff/pending lists every open item.

## Block diagram

```
               off-core coils            +------------------ lna_core ------------------+
rfin --+-- Lg -------------------------->| DC block, stage 1 (cascode CS)  --> Ld1 tank  |
       |              Ls to vss <--------| constant-gm bias                     |         |
   ESD, pad                              |                                      v         |
                                         | stage 2: 30 + code unit slices, 1:3 dump       |--+--> rfout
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

1. Raise en and wait t_ready (1 us). The detectors settle within it with both tones applied, and the trim bench starts its trim 1 us after en.
2. Apply -30 dBm at 2.44 GHz to rfin and -15 dBm, coherent, to refin.
3. Raise trim_start just after a rising clk edge. The next rising edge is E0.
4. Keep both tones until done rises, 19.5 periods (975 ns) later.

The controller decides the five bits MSB first in a trial register, four clocks a bit, and strobes the comparator once a bit (every 200 ns). The result is copied to code only when bit 0 is decided, so a trim aborted by en low leaves the last completed code in place.

## Results

Every figure comes from the schematic, on the netlists of this commit, on 2026-12-22. The trim rows (function_typical to power) are from `signoff run signoff/nemtrim.toml` in CI on a fresh clone; the others are from `signoff sim signoff/nemtrim.toml BENCH --corner CORNER`, one bench at one corner. Mismatch rows use 20 fixed seeds. The limits are the specification's, and a power figure in parentheses lies outside the corner that its row holds.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|---|
| function_typical | trim.s21_high_db | 14 to 16 dB, tt | 15.04 |  |  |  | trim |
| gain_high | trim.s21_high_db | 14 to 16 dB | 15.04 (code 01110) | 14.97 (11011) | 15.16 (01010) | 14.99 (00100) | trim |
| gain_step | trim.gain_step_db | 10 to 14 dB | 12.06 | 11.97 | 11.97 | 12.17 | trim |
| done_time | trim.done_ns | at most 1000 ns | 973.4 | 973.6 | 973.7 | 973.4 | trim |
| power | trim.power_mw | at most 20 mW, tt | 17.36 | (20.00) | (13.14) | (14.73) | trim |
| startup | startup.started | 1 | 1 | 1 | 1 | 1 | startup |
| noise_figure | noise.nf_db | at most 5.0 dB | 3.74 | 4.43 | 3.39 | 3.05 | noise |
| input_match | sparam.s11_max_db | at most -8 dB | -19.1 | -16.9 | -14.4 | -14.1 | sparam |
| stability | sparam.mu_min | at least 1.0 | 1.027 | 1.022 | 1.035 | 1.034 | sparam |
| compression | compression.p1db_dbm | at least -20 dBm | -16.5 | -15.7 | -16.6 | -18.0 | compression |
| dac_step | dac.max_step_db | at most 0.3 dB | 0.287 | 0.285 | 0.286 | 0.289 | dac |
| trim_level_linearity | trimlevel.gain_change_db | at most 0.2 dB | 0.069 | 0.053 | 0.088 | 0.089 | trimlevel |
| noise_figure_stretch | noise.nf_db | at most 3.5 dB, tt | 3.74 (missed) |  |  |  | noise |
| input_match_stretch | sparam.s11_max_db | at most -12 dB, tt | -19.1 |  |  |  | sparam |
| untrimmed_gain | dac.gain_midscale_db | reported | 15.43 | 13.07 | 16.40 | 17.65 | dac |
| dac_span | dac.span_db | reported | 6.26 | 6.28 | 6.28 | 6.22 | dac |
| detector_offset | detector.offset_mv | reported, sigma of 20 | 1.03 | 1.02 | 1.03 | 1.03 | detector |
| comparator_offset | comparator.offset_mv | reported, sigma of 20 | 1.31 | 1.18 | 0.98 | 1.35 | comparator |
| model_noise_agreement | model.nf_error_db | at most 0.5 dB | not built |  |  |  | model |
| model_trim_spread | model.post_trim_gain_db | 12.5 to 17.5 dB at 3 sigma | not built |  |  |  | model |
| logic_bench, logic_reset, logic_done_time | sar.* | 0, 0, at most 1000 ns | not built |  |  |  | sar |
| flow_violations, slack_slow, slack_fast | flow.* | 0, at least 0 ns | not built |  |  |  | flow |

![High-range gain against trim code at the four corners](doc/dac_gain.png)

The plot is made by `make plots` (tools/plot_dac.py) from the dac bench. The trim window is shaded. At ss_hot code 31 gives only 15.57 dB, so that corner trims to code 27 with 0.6 dB left above 15 dB; at ff_cold code 0 gives 13.89 dB.

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives low), ss_cold (1.62 V, -40 C, passives high) and ff_cold (1.98 V, -40 C, passives high). The power row holds at tt only. The noise-figure and input-match stretch rows hold at tt only and gate nothing.

Block figures, per corner, from the detector, comparator, compression, trimlevel and startup benches (ranges are over the 20 mismatch samples):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Detector slope at 56 mV (mV/dB) | 3.59 to 3.71 | 2.79 to 2.86 | 4.16 to 4.35 | 4.41 to 4.75 |
| Detector time constant (ns) | 15.3 to 19.9 | 12.1 to 16.2 | 16.6 to 20.7 | 17.8 to 20.3 |
| Detector ripple, peak to peak (mV) | 0.96 to 1.12 | 1.04 to 1.20 | 0.85 to 1.04 | 0.93 to 1.13 |
| Comparator decision at 0.5 mV (ns) | 3.5 to 3.6 | 5.2 to 5.3 | 11.6 to 12.9 | 2.4 to 2.5 |
| Least vds above vdsat on the peak, -20 dBm, low range (mV) | 684 | 469 | 496 | 692 |
| Least vds above vdsat on the peak, trim level, high range (mV) | 660 | 442 | 471 | 634 |
| t_ready from the startup bench (ns) | 1798 | 1674 | 1844 | 1866 |
| Supply current after start-up, startup bench (mA) | 9.77 | 10.84 | 8.70 | 8.88 |

The whole-circuit cases (a trim started in the low range, re-trims from 00000 and 11111, en dropped and raised after a trim) are recorded in doc/trim_cases.rst by `make trim-cases`.

## Running it

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with the packages in requirements.txt, SKY130A under $PDK_ROOT, and signoff, the project's sign-off tool. The last line that signoff prints is its verdict, and only SIGNOFF PASS is signed off.

Run the main job, the whole circuit trimming itself at the typical corner (7 to 9 minutes):

    python3 -m pip install -r requirements.txt
    make all
    signoff sim signoff/nemtrim.toml trim --corner tt

Pass the tests (pytest on the measurement code, then the controller testbench):

    make test

`signoff run signoff/nemtrim.toml` runs every bench at every corner, the mismatch runs and the planted fault, as CI does (.ci/run, 400 s on this machine). It ends in SIGNOFF OPEN today: the rows that fail are the model, sar and flow rows, whose parts are not built, and each stands in signoff/pending. `make trim-cases` runs the whole-circuit cases at tt, about 10 minutes each.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit a block; nemtrim.sp is the top level |
| rtl/ | The trim controller and its co-simulation wrapper (SystemVerilog) |
| tb/ | The controller's directed Icarus testbench |
| benches/ | ngspice decks, one a bench |
| nemtrim/ | Measurement code (S-parameters, noise figure, compression, worst corner) and the trim bench command |
| tests/ | pytest cases, their inputs in tests/cases/, and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked rows and the pending list |
| doc/ | Design review, design notes and the whole-circuit trim cases |
