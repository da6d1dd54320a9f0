#!/usr/bin/env python3
"""DAC steps under mismatch"""
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build") / "signoff" / "dac-mismatch"
RECORD = ROOT / "doc" / "dac_mismatch.rst"
CORNER = "tt"
SAMPLES = 20
COMMAND = ["signoff", "sim", "signoff/nemtrim.toml", "dac", "--corner", CORNER,
           "--samples", str(SAMPLES), "-j", "2", "--out", str(OUT)]
FIGURES = ["max_step_db", "min_step_db", "span_db"]
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def read_sample(seed):
    log = ROOT / OUT / "spec" / "dac" / f"{CORNER}_sample_{seed}" / "post.log"
    if not log.is_file():
        return None, "no post.log"
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"{match.group(1)} is '{match.group(2)}'"
    missing = [name for name in FIGURES if name not in values]
    if missing:
        return None, "no " + ", ".join(missing)
    return values, None


def netlist_kind():
    """Which netlist the configuration simulates for the core."""
    config = (ROOT / "signoff" / "nemtrim.toml").read_text()
    if 'extracted = "build/extracted/lna_core_merged.spice"' in config:
        return "extracted core with its parallel fingers merged"
    return "schematic netlist"


def write_record(rows, status, date):
    good = [(seed, values) for seed, values, _ in rows if values]
    lines = [
        "DAC steps under mismatch",
        "========================",
        "",
        "The high-range gain was simulated at every trim code for each mismatch sample at "
        f"{CORNER}, on the {netlist_kind()}, on {date} (UTC). The command was::",
        "",
        "   " + " ".join(COMMAND),
        "",
        f"It exited with status {status}. The specification holds every step under 0.3 dB. "
        "You can repeat the run with ``make dac-mismatch``, which also rewrites this page.",
        "",
    ]
    if good:
        worst_seed, worst = max(good, key=lambda item: item[1]["max_step_db"])
        least_seed, least = min(good, key=lambda item: item[1]["min_step_db"])
        lines += [
            f"The largest step over the samples is {worst['max_step_db']:.3f} dB (seed {worst_seed}), "
            f"and the smallest is {least['min_step_db']:.3f} dB (seed {least_seed}).",
            "",
        ]
    failed = [seed for seed, values, _ in rows if not values]
    if failed:
        lines += [f"Samples with no figures: {', '.join(str(seed) for seed in failed)}.", ""]
    rule = "====  =================  ==================  =========  ========================"
    lines += [
        "Results",
        "-------",
        "",
        rule,
        "Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run",
        rule,
    ]
    for seed, values, problem in rows:
        if values:
            cells = [f"{values[name]:.3f}" for name in FIGURES] + ["completed"]
        else:
            cells = ["..", "..", "..", f"failed: {problem}"]
        lines.append(f"{seed:<4}  {cells[0]:<17}  {cells[1]:<18}  {cells[2]:<9}  {cells[3]}")
    lines.append(rule)
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    print("running: " + " ".join(COMMAND), flush=True)
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith("row "):
            print(line)

    # Read every seed, keeping the failures
    rows = []
    for seed in range(1, SAMPLES + 1):
        values, problem = read_sample(seed)
        rows.append((seed, values, problem))
        if values:
            print(f"seed {seed}: " + ", ".join(f"{name} = {values[name]:.4f}" for name in FIGURES))
        else:
            print(f"seed {seed}: failed, {problem}")

    write_record(rows, result.returncode, date)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 1 if result.returncode != 0 or any(values is None for _, values, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
