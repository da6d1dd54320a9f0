"""Controller bench command"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "tb" / "sar_bench.sv", ROOT / "rtl" / "sar_controller.sv")
FIGURES = ("failures", "unknown_outputs", "done_ns")
COUNTS = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
COMPILE_MINUTES = 2
RUN_MINUTES = 5
SHOWN_FAILURES = 20


class BenchError(RuntimeError):
    """Raised when the bench can't be built or run, or its log is cut short or garbled."""


def number(name, token):
    """Parse one figure: a count for failures and unknown outputs, a finite time for done."""
    if name in COUNTS:
        if not re.fullmatch(r"[0-9]+", token):
            raise BenchError(f"{name}: '{token}' is not a count")
        return int(token)
    try:
        value = float(token)
    except ValueError:
        raise BenchError(f"{name}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: value is {token}")
    return value


def read_figures(text):
    """Return the three figures, which must close the log in order, each printed once.

    The log must also hold one FAIL line for each failed check.
    """
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    printed = [line for line in lines if FIGURE.match(line) and FIGURE.match(line).group(1) in FIGURES]
    names = [FIGURE.match(line).group(1) for line in printed]
    for name in FIGURES:
        if name not in names:
            raise BenchError(f"no value printed for {name}")
        if names.count(name) > 1:
            raise BenchError(f"{name} printed {names.count(name)} times")
    if lines[-3:] != printed:
        raise BenchError(f"the log does not end with {', '.join(FIGURES)}, in that order")
    figures = {name: number(name, FIGURE.match(line).group(2)) for name, line in zip(names, printed)}
    failed = sum(1 for line in lines if line.startswith("FAIL "))
    if failed != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']}, but the log holds {failed} FAIL lines")
    return figures


def run_bench(folder, sources=SOURCES):
    """Compile and run the bench in folder and return its log."""
    image = folder.resolve() / "sar_bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran past {COMPILE_MINUTES} minutes") from None
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed ({built.returncode}): {built.stderr.strip()[:2000]}")
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                             timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_MINUTES} minutes") from None
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed ({ran.returncode}): {ran.stderr.strip()[:2000]}")
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run this bench through the sign-off tool", file=sys.stderr)
        return 2
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        print(f"compiling {', '.join(source.name for source in SOURCES)}", file=sys.stderr)
        log = run_bench(folder, SOURCES)
        figures = read_figures(log)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Show the first failed checks ahead of the figures
    failed = [line for line in log.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    for line in failed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"{len(failed) - SHOWN_FAILURES} more in vvp.log", file=sys.stderr)
    for line in log.splitlines():
        if re.fullmatch(r"[0-9]+ checks, [0-9]+ failed", line):
            print(f"bench: {line}", file=sys.stderr)
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if name in COUNTS else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
