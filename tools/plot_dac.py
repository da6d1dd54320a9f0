#!/usr/bin/env python3
"""Plot high-range gain against trim code at the five corners into doc/dac_gain.png."""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_hot_rhigh", "ss_cold", "ff_cold")
PLOT = ROOT / "doc" / "dac_gain.png"
OUT = Path("build") / "plots" / "dac"
COMMAND = ["signoff", "sim", "signoff/nemtrim.toml", "dac", "--corner", ",".join(CORNERS),
           "--samples", "0", "-j", str(len(CORNERS)), "--out", str(OUT)]


def gains(corner):
    """The gain of each code at one corner, from the dac bench's post-processing log."""
    log = ROOT / OUT / "spec" / "dac" / corner / "post.log"
    found = dict(re.findall(r"^s21_code(\d+)_db = (\S+)$", log.read_text() if log.is_file() else "", re.MULTILINE))
    if len(found) != 32:
        sys.exit(f"error: the dac bench at {corner} gave {len(found)} of 32 codes")
    return [float(found[str(code)]) for code in range(32)]


def main():
    print("running", " ".join(COMMAND), flush=True)
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-2000:], result.stderr[-2000:])
        sys.exit(f"error: the dac bench exited {result.returncode}")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        axes.plot(range(32), gains(corner), marker=".", label=corner)

    # Mark the trim window
    axes.axhspan(14, 16, color="0.9", zorder=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("high-range S21 at 2.44 GHz (dB)")
    axes.set_title("Gain against code, extracted core, dac bench")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
