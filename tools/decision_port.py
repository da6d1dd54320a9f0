#!/usr/bin/env python3
"""Decision bench output port from the extracted core"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nemtrim import port, spice  # noqa: E402

OUT = Path("build") / "decision-port"
SOURCE_CORNER = "tt"


def corner_header(corner):
    """Models, cells and supply of the corner, from a nominal run of the sparam bench."""
    out = OUT / corner
    print(f"{corner}: signoff sim sparam for the corner's header and netlist", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/nemtrim.toml", "sparam", "--corner", corner,
                             "--samples", "0", "-j", "1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out / "spec" / "sparam" / corner
    if result.returncode != 0 or not (folder / "run.sp").is_file():
        raise port.PortError(f"signoff sim sparam at {corner} exited {result.returncode}: "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
    lines = (folder / "run.sp").read_text().splitlines()
    cells = [number for number, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    supplies = [line for line in lines[:cells[0] if cells else 0] if line.startswith(".param vdd=")]
    if len(cells) != 1 or len(supplies) != 1:
        raise port.PortError(f"{folder / 'run.sp'}: no single cell include and supply")
    header = lines[1:cells[0]] + [f".include {folder / 'cells.spice'}"]
    return "\n".join(header), float(supplies[0].split("=", 1)[1]), ROOT / out


def corner_port(corner):
    header, vdd, out = corner_header(corner)
    work = out / "port"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(out / "spice" / ".spiceinit", work / ".spiceinit")

    # Find the trimmed code, then take the port there
    (work / "sweep.sp").write_text(port.sweep_deck(header, vdd))
    spice.run(work / "sweep.sp", work)
    code = port.trimmed_code(work)
    (work / "port.sp").write_text(port.port_deck(header, vdd, code))
    spice.run(work / "port.sp", work)
    found = port.measure(work, code)
    print(f"{corner}: code {code:05b}, S21 {found.gain_db:.2f} dB, impedance {found.impedance:.2f} ohm, "
          f"phase {found.phase_deg:.1f} deg, level {found.level_v * 1e3:.2f} mV", flush=True)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", help="further corners to compare with the port written from tt")
    arguments = parser.parse_args()
    try:
        source = corner_port(SOURCE_CORNER)
        provenance = [
            f"From an AC run at 2.44 GHz of the extracted core at {SOURCE_CORNER}, without mismatch:",
            f"nemtrim_amp at code {source.code:05b} in the high range (the code nearest the same level",
            f"on rfout and refin, S21 {source.gain_db:.2f} dB), driven from 50 ohm at rfin, with the",
            "mixer's 50 ohm, the detector pair and the comparator on rfout, and the trim tones",
            "coherent and in phase at their sources.",
        ]
        port.PORT_FILE.write_text(port.emulation_text(source, provenance))
        print(f"wrote {port.PORT_FILE.relative_to(ROOT)}", flush=True)

        # Compare the other corners with the port just written
        emulated = port.read_emulation()
        for corner in arguments.corners:
            found = corner_port(corner)
            for line in port.disagreements(found, emulated) or ["within the tolerances"]:
                print(f"  {corner} against the bench: {line}", flush=True)
    except (port.PortError, spice.SpiceOutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
