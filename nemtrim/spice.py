"""ngspice output readers"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceOutputError(RuntimeError):
    """Raised when ngspice output is missing, truncated or garbled."""


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
COMPATIBILITY = re.compile(r"Note: (?:Compatibility modes selected:(.*)|No compatibility mode selected!)")
KIT_MODES = ("hs", "a")


def read_figures(text, names):
    """Return the last value printed as 'name = number' for each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = _number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError(f"no value printed for {', '.join(missing)}")
    return found


def _number(token, what):
    try:
        value = float(token)
    except ValueError:
        raise SpiceOutputError(f"{what}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise SpiceOutputError(f"{what}: value is {token}")
    return value


def read_wrdata(path, expected=None):
    """Read a table written by wrdata with wr_vecnames and wr_singlescale.

    Returns a dict of vector name to array, with the scale under its own name.
    A vector whose name stands in two neighbouring columns is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceOutputError(f"{path}: no data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceOutputError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    table = np.array(rows)

    # Pair the real and imaginary columns
    data = {}
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            data[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            data[name] = table[:, column]
            column += 1
    for name in expected or ():
        if name not in data:
            raise SpiceOutputError(f"{path}: no column {name}")
    return data


def run(deck, workdir, log_name=None, timeout_minutes=40):
    """Run ngspice in batch mode on a deck; return its output text."""
    workdir = Path(workdir)
    deck = Path(deck)
    log = workdir / (log_name or deck.with_suffix(".log").name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout_minutes * 60)
    text = log.read_text()
    modes = compatibility_modes(text)
    if modes is not None:
        check_modes(modes, deck.name, log)
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited {result.returncode} on {deck.name}; see {log}")
    for marker in ("Error:", "error:", "Fatal", "singular matrix", "Timestep too small"):
        if marker in text:
            raise SpiceOutputError(f"ngspice reported '{marker}' on {deck.name}; see {log}")
    if modes is None:
        raise SpiceOutputError(f"ngspice printed no compatibility mode for {deck.name}; see {log}")
    return text


def compatibility_modes(text):
    """The compatibility modes that ngspice noted in a log, or None where it noted none."""
    notes = COMPATIBILITY.findall(text)
    if not notes:
        return None
    return set.intersection(*(set(note.split()) for note in notes))


def check_modes(modes, deck_name, log):
    """Refuse a run made without the kit's compatibility modes.

    Without them ngspice picks a multi-finger device's model bin from its total width, while
    BSIM4 evaluates that bin at the finger width. A merged 6 x 1 um device then lands in the 5 to
    7 um bin and fails the parameter check, and milder cases run on with wrong models.
    """
    missing = [mode for mode in KIT_MODES if mode not in modes]
    if missing:
        raise SpiceOutputError(
            f"ngspice ran {deck_name} without the compatibility modes {' '.join(missing)} that "
            f"'set ngbehavior=hsa' gives. Run the bench through signoff, or point SPICE_USERINIT_DIR "
            f"at the spice folder of a signoff run. See {log}")
