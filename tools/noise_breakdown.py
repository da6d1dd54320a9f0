#!/usr/bin/env python3
"""Noise contributions by device"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nemtrim import noise  # noqa: E402

OUT = ROOT / "build" / "noise-breakdown"
FREQUENCY = 2.44e9
CORNERS = ["tt", "ss_hot_rhigh"]
PREFIXES = ("onoise.m.", "onoise_r.", "onoise_d.")
BLOCKS = {
    "xdut.xrf.xamp.xlg.": "gate coil",
    "xdut.xrf.xamp.xls.": "source coil",
    "xdut.xrf.xamp.xld1.": "stage-1 load coil",
    "xdut.xrf.xamp.xld2.": "output coil",
    "xdut.xrf.xamp.xesd": "ESD diodes",
    "xdut.xrf.xamp.xcore.xstage1.": "stage 1",
    "xdut.xrf.xamp.xcore.xgmbias.": "constant-gm bias",
    "xdut.xrf.xamp.xcore.xstage2.": "stage 2",
    "xdut.xrf.xamp.xcore.xbias.": "slice bias and drivers",
    "xdut.xrf.xdet.": "detector pair",
}

# Replace the deck's own sweep with one point at 2.44 GHz. The trailing 1 of the noise
# command makes ngspice keep each device's contribution as an onoise_* vector.
CONTROL = """.control
set filetype=ascii
op
let high = v(vdd)
set high = $&high
noise v(rfout) vp1 lin 1 {frequency} {frequency} 1
write breakdown_c0.txt all
let level = $high
alter vbit0 dc = $&level
alter vbit1 dc = $&level
alter vbit2 dc = $&level
alter vbit3 dc = $&level
alter vbit4 dc = $&level
noise v(rfout) vp1 lin 1 {frequency} {frequency} 1
write breakdown_c1.txt all
.endc
"""


def read_ascii_raw(path):
    """Return name to value for a one-point ascii rawfile."""
    lines = path.read_text().splitlines()
    names, values = [], []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            fields = line.split()
            values.append(float(fields[-1]))
    if not names or len(values) != len(names):
        raise RuntimeError(f"{path}: {len(names)} variables, {len(values)} values")
    return dict(zip(names, values))


def device_totals(vectors):
    """Keep each device's total, dropping its partial terms (id, 1overf, thermal and so on)."""
    totals = {}
    for name, value in vectors.items():
        if not name.startswith(PREFIXES):
            continue
        parents = [name.rsplit(separator, 1)[0] for separator in "._" if separator in name]
        if any(parent in vectors for parent in parents):
            continue
        device = name.split(".", 1)[1].removeprefix("m.")
        totals[device.replace(".msky130_fd_pr__", ".").replace(".dsky130_fd_pr__", ".")] = value
    return totals


def block_of(device):
    for prefix, block in BLOCKS.items():
        if device.startswith(prefix):
            return block
    return "bench fixture"


def report(corner, codebit, vectors, top):
    total_out = vectors["onoise_spectrum"]
    total_in = vectors["inoise_spectrum"]
    added = total_in ** 2 / (4 * noise.BOLTZMANN * noise.T0 * 50.0)
    factor = 1 + added
    devices = device_totals(vectors)
    shares = {device: value ** 2 / total_out ** 2 * added for device, value in devices.items()}
    print(f"\n{corner}, code {31 * codebit}: NF {10 * np.log10(factor):.3f} dB "
          f"(F = {factor:.4f}, device sum {1 + sum(shares.values()):.4f})")

    # Print the blocks
    blocks = {}
    for device, share in shares.items():
        blocks[block_of(device)] = blocks.get(block_of(device), 0.0) + share
    print(f"  {'block':<28}{'F share':>10}{'% added':>10}{'NF without':>12}")
    for block, share in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block:<28}{share:10.4f}{100 * share / added:10.1f}"
              f"{10 * np.log10(factor - share):12.3f}")

    # Print the largest devices
    print(f"  {'device':<60}{'F share':>10}{'% added':>10}")
    for device, share in sorted(shares.items(), key=lambda item: -item[1])[:top]:
        name = device.removeprefix("xdut.xrf.xamp.").removeprefix("xdut.")
        print(f"  {name:<60}{share:10.4f}{100 * share / added:10.1f}")


def breakdown(corner, top):
    print(f"noise bench at {corner}", flush=True)
    out = OUT / corner
    result = subprocess.run(["signoff", "sim", "signoff/nemtrim.toml", "noise", "--corner", corner,
                             "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else result.stderr)
    folder = out / "spec" / "noise" / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RuntimeError(f"{deck} not written")

    # Rewrite the control block of the bench's own netlist
    text = deck.read_text()
    head, rest = text.split(".control", 1)
    tail = rest.split(".endc", 1)[1]
    (folder / "breakdown.sp").write_text(head + CONTROL.format(frequency=FREQUENCY) + tail)
    (folder / ".spiceinit").write_text((out / "spice" / ".spiceinit").read_text())

    print(f"per-device .noise at {corner}", flush=True)
    with open(folder / "breakdown.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited {run.returncode}; see {folder / 'breakdown.log'}")
    for codebit in (0, 1):
        report(corner, codebit, read_ascii_raw(folder / f"breakdown_c{codebit}.txt"), top)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="corner (default: tt and ss_hot_rhigh)")
    parser.add_argument("--top", type=int, default=12, help="devices to list")
    arguments = parser.parse_args()
    failed = 0
    for corner in arguments.corner or CORNERS:
        try:
            breakdown(corner, arguments.top)
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
