#!/usr/bin/env python3
"""Datasheet plots"""
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.lines
import matplotlib.patches
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nemtrim import compression, noise, post, spice, trim  # noqa: E402

DOC = ROOT / "doc"
OUT = Path("build") / "plots"
CORNERS = ("tt", "ss_hot", "ss_hot_rhigh", "ss_cold", "ff_cold")
BAND = (2.40e9, 2.48e9)
SPARAM_SPAN = (1.5e9, 3.5e9)
NOISE_SWEEP = "lin 91 2.0g 2.9g"
WORKERS = 2
MEAN_PERIODS = 25
CODES = ((0, "00000"), (1, "11111"))

# Start the longest run, the trim, first
RUNS = [("trim_tt", "trim", "tt"), ("sparam_tt", "sparam", "tt"), ("compression_tt", "compression", "tt")]
RUNS += [(f"noise_{corner}", "noise", corner) for corner in CORNERS]
PRINT_LOCK = threading.Lock()


class PlotError(RuntimeError):
    """Raised when a run or a file behind a plot is missing or garbled."""


def command(name, bench, corner):
    return ["signoff", "sim", "signoff/nemtrim.toml", bench, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(OUT / name)]


def run_folder(name):
    bench, corner = next((bench, corner) for run, bench, corner in RUNS if run == name)
    return ROOT / OUT / name / "spec" / bench / corner


def simulate(run):
    name = run[0]
    words = command(*run)
    with PRINT_LOCK:
        print("running", " ".join(words), flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{run[1]} {run[2]}: ")]
    with PRINT_LOCK:
        print(f"{name}: signoff sim exited {result.returncode}" + (f", {summary[0]}" if summary else ""), flush=True)
    return name, result.returncode


def figures(name, log_name, names):
    """Figures that the bench printed in its own log, which also shows that it ran to the end."""
    log = run_folder(name) / log_name
    if not log.is_file():
        raise PlotError(f"{log.relative_to(ROOT)} is missing")
    return spice.read_figures(log.read_text(), names)


def source(name):
    """The run behind a plot, after checking that it simulated the core from its extraction."""
    bench, corner = next((bench, corner) for run, bench, corner in RUNS if run == name)
    cells = run_folder(name) / "cells.spice"
    if not cells.is_file() or "* lna_core, extracted by the project" not in cells.read_text():
        raise PlotError(f"{cells.relative_to(ROOT)} is missing or holds no extracted lna_core")
    return f"{name} (signoff sim {bench} --corner {corner} --samples 0, extracted core)"


def save(figure, path):
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB", flush=True)


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88", zorder=0, label="2.40 to 2.48 GHz")


def sparams_plot():
    name = "sparam_tt"
    folder = run_folder(name)
    print(f"S-parameters from {source(name)}", flush=True)
    figures(name, "post.log", ["s11_max_db"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    worst_s11 = -np.inf
    s11_curves = []
    for rangebit, range_name in ((1, "high"), (0, "low")):
        for codebit, code in CODES:
            # Merge the wide sweep, 40 points a decade, with the 9 band points of the same run
            wide = post.two_port(folder, "wide", rangebit, codebit)
            band = post.two_port(folder, "band", rangebit, codebit)
            if wide.f[0] > SPARAM_SPAN[0] or wide.f[-1] < SPARAM_SPAN[1]:
                raise PlotError(f"{folder.relative_to(ROOT)}: the wide sweep does not span 1.5 to 3.5 GHz")
            frequency = np.concatenate([wide.f, band.f])
            s = np.concatenate([wide.s, band.s])
            frequency, unique = np.unique(frequency, return_index=True)
            s = s[unique]
            # Keep one point beyond each end so that the curves reach the axes
            first = np.searchsorted(frequency, SPARAM_SPAN[0], side="right") - 1
            last = np.searchsorted(frequency, SPARAM_SPAN[1], side="left")
            keep = slice(max(first, 0), last + 1)
            label = f"{range_name} range, {code}"
            style = "-" if codebit else "--"
            colour = {"high": "tab:blue", "low": "tab:orange"}[range_name]
            top.plot(frequency[keep] / 1e9, post.sparams.db(s[keep, 1, 0]), style, color=colour, label=label)
            bottom.plot(frequency[keep] / 1e9, post.sparams.db(s[keep, 0, 0]), style, color=colour, label=label)
            s11_curves.append(post.sparams.db(s[keep, 0, 0]))

            # Report band figures
            in_band = post.sparams.in_band(band, *BAND)
            s11 = post.sparams.db(band.s[in_band, 0, 0]).max()
            centre = np.argmin(np.abs(band.f - post.FREQUENCY))
            print(f"  {label}: S21 {post.sparams.db(band.s[centre, 1, 0]):.2f} dB at 2.44 GHz, "
                  f"S11 worst in band {s11:.2f} dB", flush=True)
            worst_s11 = max(worst_s11, s11)
    spread = np.ptp(np.array(s11_curves), axis=0).max()
    print(f"  S11 worst in band {worst_s11:.2f} dB, the four S11 curves within {spread:.2f} dB", flush=True)
    bottom.text(0.5, 0.93, f"the four S11 curves lie within {spread:.2f} dB", transform=bottom.transAxes,
                ha="center", va="top", fontsize=8)

    for axes in (top, bottom):
        shade_band(axes)
        axes.grid(True, linewidth=0.3)
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("|S11| (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(SPARAM_SPAN[0] / 1e9, SPARAM_SPAN[1] / 1e9)
    figure.suptitle("S-parameters at tt, extracted core, sparam bench", fontsize=11)
    figure.legend(*top.get_legend_handles_labels(), fontsize=8, ncol=3, loc="upper center",
                  bbox_to_anchor=(0.5, 0.95))
    figure.tight_layout()
    figure.subplots_adjust(top=0.84)
    save(figure, DOC / "datasheet_sparams.png")


def wide_noise(name):
    """Noise figure from 2.0 to 2.9 GHz of each code, from a deck derived from the run's own run.sp.

    The noise bench sweeps 2.43 to 2.45 GHz only, so the deck that signoff ran is copied with a
    wider noise sweep and run again in the same folder, on the same corner header and netlist.
    """
    folder = run_folder(name)
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    sweeps = re.findall(r"^noise v\(rfout\) vp1 .*$", deck, re.MULTILINE)
    if len(sweeps) != 1 or "wrdata noise_c{$codebit}.txt" not in deck:
        raise PlotError(f"{folder.relative_to(ROOT)}/run.sp is missing or has no single noise sweep")
    deck = deck.replace(sweeps[0], f"noise v(rfout) vp1 {NOISE_SWEEP}")
    deck = deck.replace("wrdata noise_c{$codebit}.txt", "wrdata wide_noise_c{$codebit}.txt")
    (folder / "wide_noise.sp").write_text(deck)

    # Run it with the run's own ngspice settings
    os.environ["SPICE_USERINIT_DIR"] = str(ROOT / OUT / name / "spice")
    print(f"running ngspice on {(folder / 'wide_noise.sp').relative_to(ROOT)}", flush=True)
    spice.run(folder / "wide_noise.sp", folder)
    bench = figures(name, "post.log", ["nf_c0_db", "nf_c31_db"])
    curves = {}
    for codebit, code in CODES:
        data = spice.read_wrdata(folder / f"wide_noise_c{codebit}.txt", ["frequency", "inoise_spectrum"])
        frequency = np.real(data["frequency"])
        value = noise.noise_figure_db(np.real(data["inoise_spectrum"]))
        centre = np.argmin(np.abs(frequency - post.FREQUENCY))
        if frequency.size != 91 or abs(frequency[centre] - post.FREQUENCY) > 1e6:
            raise PlotError(f"{name}: the wide noise table has {frequency.size} points and none at 2.44 GHz")

        # Check the derived deck against the bench at 2.44 GHz
        expected = bench[f"nf_c{31 * codebit}_db"]
        if abs(value[centre] - expected) > 0.01:
            raise PlotError(f"{name}: {value[centre]:.3f} dB at 2.44 GHz against the bench's {expected:.3f} dB")
        curves[code] = (frequency, value)
    return curves


def noise_plot():
    figure, axes = plt.subplots(figsize=(6, 4.6))
    colours = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange")))
    for corner in CORNERS:
        name = f"noise_{corner}"
        print(f"noise figure at {corner} from {source(name)} and its wide sweep", flush=True)
        curves = wide_noise(name)
        for code, (frequency, value) in curves.items():
            centre = np.argmin(np.abs(frequency - post.FREQUENCY))
            print(f"  {corner}, {code}: {value[centre]:.2f} dB at 2.44 GHz, "
                  f"{value.min():.2f} to {value.max():.2f} dB from 2.0 to 2.9 GHz", flush=True)
            axes.plot(frequency / 1e9, value, "-" if code == "11111" else "--", color=colours[corner])
    shade_band(axes)

    # Name the corners by colour and the codes by line style
    handles = [matplotlib.lines.Line2D([], [], color=colours[corner], label=corner) for corner in CORNERS]
    handles += [matplotlib.lines.Line2D([], [], color="0.3", linestyle=style, label=f"code {code}")
                for style, code in (("--", "00000"), ("-", "11111"))]
    handles.append(matplotlib.patches.Patch(color="0.88", label="2.40 to 2.48 GHz"))
    axes.set_xlim(2.0, 2.9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("High-range noise figure, extracted core, noise deck with a wider sweep", fontsize=11)
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, fontsize=8, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    figure.tight_layout()
    save(figure, DOC / "datasheet_noise.png")


def compression_plot():
    name = "compression_tt"
    folder = run_folder(name)
    print(f"compression from {source(name)}", flush=True)
    bench = figures(name, "command.log", ["p1db_c0_dbm", "p1db_c31_dbm"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for codebit, code in CODES:
        # Take the eight steps as the bench's post-processing does
        path = folder / f"steps_c{codebit}.txt"
        levels, gains = [], []
        for step in range(8):
            start = step * 20e-9 + 8e-9
            gain, amplitude = post.tone_gain_db(path, start, start + 12e-9)
            levels.append(10 * np.log10((amplitude / 2) ** 2 / (2 * 50) / 1e-3))
            gains.append(gain)
        levels, gains = np.array(levels), np.array(gains)
        point, reached = compression.p1db(levels, gains)
        expected = bench[f"p1db_c{31 * codebit}_dbm"]
        if abs(point - expected) > 0.01:
            raise PlotError(f"{name}: 1 dB point {point:.2f} dBm against the bench's {expected:.2f} dBm")
        print(f"  {code}: gain {gains[0]:.2f} dB at {levels[0]:.1f} dBm, 1 dB point {point:.2f} dBm"
              + ("" if reached else " (not reached, highest step)"), flush=True)

        colour = "tab:blue" if codebit else "tab:orange"
        top.plot(levels, levels + gains, "o-", color=colour, markersize=4, label=f"code {code}")
        bottom.plot(levels, gains, "o-", color=colour, markersize=4, label=f"code {code}")
        marker = f"1 dB point {point:.1f} dBm" + ("" if reached else " (above the last step)")
        bottom.plot([point], [gains[0] - 1], "v", color=colour, markersize=9, label=marker)
        top.axvline(point, color=colour, linestyle=":", linewidth=1)
        bottom.axvline(point, color=colour, linestyle=":", linewidth=1)
    top.set_ylabel("output power (dBm)")
    bottom.set_ylabel("transducer gain (dB)")
    bottom.set_xlabel("available input power at 2.44 GHz (dBm)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Low-range compression at tt, extracted core, compression bench", fontsize=11)
    figure.tight_layout()
    save(figure, DOC / "datasheet_compression.png")


def deck_vdd(deck):
    """The supply that the trim's transient deck applied."""
    match = re.search(r"^vsup vdd 0 ([0-9.]+)$", deck.read_text() if deck.is_file() else "", re.MULTILINE)
    if not match:
        raise PlotError(f"{deck.relative_to(ROOT)} is missing or sets no supply")
    return float(match.group(1))


def carrier_mean(time, value, periods=MEAN_PERIODS, samples_per_period=32):
    """Running mean over whole carrier periods, on a uniform grid, to show the detectors without their ripple."""
    step = 1 / (post.FREQUENCY * samples_per_period)
    grid = np.arange(time[0], time[-1], step)
    total = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, value))])
    width = periods * samples_per_period
    mean = (total[width:] - total[:-width]) / width
    return grid[width // 2:width // 2 + mean.size], mean


def trim_plot():
    name = "trim_tt"
    folder = run_folder(name)
    print(f"trim transient from {source(name)}", flush=True)
    bench = figures(name, "command.log", ["code", "done_ns"])
    vdd = deck_vdd(folder / "trim_tran.sp")
    lines = [f"v(code{bit})" for bit in range(5)]
    columns = ["time", "v(done)", "v(trim_start)", "v(xdut.vdo)", "v(xdut.vdr)", "v(xdut.strobe)"] + lines
    data = spice.read_wrdata(folder / "trim_tran.txt", columns)
    data = {key: np.real(value) for key, value in data.items()}
    time = data["time"]

    # Time the trim from its start
    starts = trim.crossings(time, data["v(trim_start)"], vdd / 2)
    dones = trim.crossings(time, data["v(done)"], vdd / 2)
    dones = dones[dones > starts[0]] if starts.size else dones
    if starts.size != 1 or dones.size != 1:
        raise PlotError(f"{name}: {starts.size} trim starts and {dones.size} done edges in trim_tran.txt")
    start, done_at = starts[0], dones[0]
    strobes = trim.crossings(time, data["v(xdut.strobe)"], vdd / 2)
    strobes = strobes[(strobes > start) & (strobes < done_at)]
    if strobes.size != 5:
        raise PlotError(f"{name}: {strobes.size} strobes in the trim, not 5")
    code = sum((data[line] > vdd / 2).astype(int) << bit for bit, line in enumerate(lines))
    reached = int(code[np.searchsorted(time, done_at + 20e-9)])
    if reached != int(bench["code"]):
        raise PlotError(f"{name}: code {reached} in trim_tran.txt against the bench's {int(bench['code'])}")
    print(f"  reached code {reached:05b} ({reached}), done {(done_at - start) * 1e9:.1f} ns after trim_start, "
          f"strobes at {', '.join(f'{(moment - start) * 1e9:.0f}' for moment in strobes)} ns", flush=True)

    keep = time >= start - 200e-9
    since = (time[keep] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for line, colour, label in (("v(xdut.vdo)", "tab:blue", "vdo"), ("v(xdut.vdr)", "tab:red", "vdr")):
        top.plot(since, data[line][keep] * 1e3, color=colour, linewidth=0.5, alpha=0.25)
        grid, mean = carrier_mean(time[keep], data[line][keep])
        top.plot((grid - start) * 1e9, mean * 1e3, color=colour, linewidth=1.2,
                 label=f"{label}, {MEAN_PERIODS}-period mean (raw behind)")
    for number, moment in enumerate(strobes):
        top.axvline((moment - start) * 1e9, color="0.4", linestyle=":", linewidth=1,
                    label="strobe" if number == 0 else None)
    top.set_ylabel("detector output (mV)")
    top.legend(fontsize=7, loc="lower right")

    bottom.step(since, code[keep], where="post", color="tab:green", label="code[4:0]")
    bottom.set_ylabel("code")
    bottom.set_ylim(-1, 32)
    right = bottom.twinx()
    right.plot(since, data["v(done)"][keep], color="tab:purple", linewidth=1, label="done")
    right.set_ylabel("done (V)")
    right.set_ylim(-0.1, vdd * 1.15)
    handles = bottom.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    bottom.legend(handles, [handle.get_label() for handle in handles], fontsize=8, loc="center left")
    bottom.set_xlabel("time from trim_start (ns)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Whole-circuit trim at tt, extracted core, trim bench (code {reached:05b})", fontsize=11)
    figure.tight_layout()
    save(figure, DOC / "datasheet_trim.png")


MISMATCH_CORNERS = ("tt", "ss_hot", "ff_cold")


def list_rows(lines):
    """Rows of an RST list table, each a list of its cells."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
    return rows


def mismatch_record(path, column):
    """The recorded command and each corner's figure in column for every seed, from the list tables."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    text = path.read_text()
    run = re.search(r"``(signoff sim [^`]+)``", text)
    samples = re.search(r"--samples (\d+)", run.group(1)) if run else None
    if not samples:
        raise PlotError(f"{path.relative_to(ROOT)} names no run")

    # Split the record at its headings and read the corners' tables
    lines = text.splitlines()
    headings = [number for number in range(len(lines) - 1)
                if lines[number].strip() and re.fullmatch(r"-+", lines[number + 1])
                and len(lines[number + 1]) == len(lines[number])]
    gains = {}
    for first, following in zip(headings, headings[1:] + [len(lines)]):
        corner = lines[first].strip()
        if corner not in MISMATCH_CORNERS:
            continue
        rows = list_rows(lines[first + 2:following])
        if not rows or "Seed" not in rows[0] or column not in rows[0]:
            raise PlotError(f"{path.relative_to(ROOT)}: the {corner} table has no seed or {column} column")
        header = rows[0]
        try:
            gains[corner] = [(int(row[0]), float(row[header.index(column)])) for row in rows[1:]
                             if len(row) == len(header)]
        except ValueError:
            raise PlotError(f"{path.relative_to(ROOT)}: a {corner} row is garbled") from None
    for corner in MISMATCH_CORNERS:
        seeds = [seed for seed, _ in gains.get(corner, [])]
        if seeds != list(range(1, int(samples.group(1)) + 1)):
            raise PlotError(f"{path.relative_to(ROOT)}: complete {corner} samples for seeds {seeds}, "
                            f"not 1 to {samples.group(1)}")
    return run.group(1), gains


def mismatch_plot():
    transistor_run, transistors = mismatch_record(DOC / "trim_mismatch.rst", "S21 high (dB)")
    model_run, models = mismatch_record(DOC / "model_compare.rst", "Post-trim gain (dB)")
    print(f"mismatch gains from the record of {transistor_run} (transistors)", flush=True)
    print(f"model gains from the record of {model_run} (model)", flush=True)
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.axhspan(14, 16, color="0.88", zorder=0, label="15 ± 1 dB")
    for limit in (12.5, 17.5):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1,
                     label="12.5 and 17.5 dB" if limit == 12.5 else None)
    colours = ("tab:blue", "tab:orange", "tab:green")
    for offset, corner, colour in zip((-0.2, 0.0, 0.2), MISMATCH_CORNERS, colours):
        for shift, (source, gains, marker) in zip((-0.04, 0.04), (("transistors", transistors, "o"),
                                                                 ("model", models, "x"))):
            seeds, values = np.array(gains[corner]).T
            axes.plot(seeds + offset + shift, values, marker, color=colour, label=f"{corner}, {source}")
            print(f"  {corner}, {source}: {values.min():.2f} to {values.max():.2f} dB over {values.size} seeds, "
                  f"mean {values.mean():.2f} dB, sigma {values.std(ddof=1):.2f} dB", flush=True)
    axes.set_xticks(range(1, len(transistors["tt"]) + 1))
    axes.set_ylim(12, 18)
    axes.set_xlabel("mismatch seed (the model's draws are not the trim's)")
    axes.set_ylabel("post-trim high-range gain (dB)")
    axes.set_title("Post-trim gain under mismatch: trim bench and model", fontsize=11)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout()
    save(figure, DOC / "datasheet_mismatch.png")


# Plots and the runs that each reads
PLOTS = [
    (sparams_plot, ["sparam_tt"]),
    (noise_plot, [f"noise_{corner}" for corner in CORNERS]),
    (compression_plot, ["compression_tt"]),
    (trim_plot, ["trim_tt"]),
    (mismatch_plot, []),
]


def main():
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    # Plots named on the command line, or all of them
    chosen = [(plot, names) for plot, names in PLOTS if len(sys.argv) < 2 or plot.__name__ in sys.argv[1:]]
    unknown = set(sys.argv[1:]) - {plot.__name__ for plot, _ in PLOTS}
    if unknown:
        print(f"error: no plot named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    needed = {name for _, names in chosen for name in names}

    # Run the benches, two at a time in a fixed order
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        codes = dict(pool.map(simulate, [run for run in RUNS if run[0] in needed]))

    # Plot each figure whose runs all finished
    failures = [f"{name}: signoff sim exited {code}, see {OUT / name}.log" for name, code in codes.items() if code]
    for plot, names in chosen:
        broken = [name for name in names if codes[name]]
        if broken:
            failures.append(f"{plot.__name__} not drawn: {', '.join(broken)} failed")
            continue
        try:
            plot()
        except (PlotError, spice.SpiceOutputError, ValueError, OSError) as error:
            failures.append(f"{plot.__name__} not drawn: {error}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
