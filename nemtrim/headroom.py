"""Headroom benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

from nemtrim import spice
from nemtrim.trim import ROOT, netlist_text

CORE_PATH = "xdut.xrf.xamp.xcore"
MARKER = "* headroom devices"
FINGERS_A_ROLE = 4

# role: (gate, drain, source), as nets of lna_core
ROLES = {
    "stage-1 input": ("xstage1_gate", "xstage1_mid", "s1"),
    "stage-1 cascode": ("vc1", "d1", "xstage1_mid"),
    "slice input": ("xstage2_g2", "xstage2_x5", "vss"),
    "output cascode": ("og5", "d2", "xstage2_x5"),
    "dump cascode": ("dg5", "vdd", "xstage2_x5"),
}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Each subcircuit's ports and its instance lines (name, nodes, cell), by lower-case name."""
    cells = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "instances": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            cells[current]["instances"].append((words[0].lower(), [node.lower() for node in plain[:-1]],
                                                plain[-1].lower()))
    return cells


def flat_mosfets(cells, cell="lna_core", path=(), nets=None):
    """Every kit MOSFET under cell as (instance path, drain, gate, source), with inner nets named as
    the flat extraction names them (x1/n as x1_n)."""
    nets = nets or {}
    found = []
    for name, nodes, child in cells[cell]["instances"]:
        local = [nets.get(node, "_".join(path + (node,))) for node in nodes]
        if MOSFET.fullmatch(child):
            found.append((path + (name,), local[0], local[1], local[2], child))
        elif child in cells:
            mapping = dict(zip(cells[child]["ports"], local))
            found += flat_mosfets(cells, child, path + (name,), mapping)
    return found


def role_devices(text):
    """Up to FINGERS_A_ROLE ngspice device names for each role, drain on the named drain net where
    one is so drawn.

    The devices are found by the nets they join, because extraction renumbers every finger.
    """
    cells = subcircuits(text)
    if "lna_core" not in cells:
        raise spice.SpiceOutputError("the netlist has no lna_core")
    mosfets = flat_mosfets(cells)
    chosen = {}
    for role, (gate, drain, source) in ROLES.items():
        matches = [(path, model) for path, d, g, s, model in mosfets if (g, d, s) == (gate, drain, source)]
        if not matches:
            # A merged extraction may name the drain as the source, so the deck reads |vds|
            matches = [(path, model) for path, d, g, s, model in mosfets if (g, s, d) == (gate, drain, source)]
        if not matches:
            raise spice.SpiceOutputError(f"no {role} device (gate {gate}, drain {drain}, source {source})")
        chosen[role] = [f"m.{CORE_PATH}.{'.'.join(path)}.m{model}" for path, model in matches[:FINGERS_A_ROLE]]
    return chosen


def device_lines(chosen):
    """Save and set lines that the deck's headroom loop reads."""
    names = [name for devices in chosen.values() for name in devices]
    lines = [f"save @{name}[vds] @{name}[vdsat]" for name in names]
    lines.append("set devices = ( " + " ".join(names) + " )")
    return "\n".join(lines)


def command_deck(bench, header, cells_path):
    """The bench's deck with models, cells and devices filled in, for a run outside signoff's deck runner."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if MARKER not in deck:
        raise spice.SpiceOutputError(f"benches/{bench}.sp has no '{MARKER}' line")
    title, _, body = deck.partition("\n")
    devices = device_lines(role_devices(netlist_with_includes(cells_path)))
    body = body.replace(MARKER, devices)
    body = "\n".join(netlist_text_line(line) for line in body.splitlines())
    return f"{title}\n.include {header}\n.include {cells_path}\n{body}\n"


def netlist_text_line(line):
    """Inline the deck's own .include lines, as the trim bench does."""
    words = line.split()
    if words and words[0].lower() == ".include":
        return netlist_text(ROOT / "benches" / words[1].strip('"'))
    return line


def netlist_with_includes(path, depth=0):
    """A netlist's text with its .include lines read in, as ngspice reads them."""
    path = Path(path)
    if depth > 8:
        raise spice.SpiceOutputError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip('"'))
            lines.append(netlist_with_includes(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("compression", "trimlevel"):
        print("usage: python3 -m nemtrim.headroom {compression,trimlevel}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through the sign-off tool", file=sys.stderr)
        return 2
    try:
        chosen = role_devices(netlist_with_includes(cells))
        for role, devices in chosen.items():
            print(f"{role}: {', '.join(devices)}")
        deck = folder / f"{bench}.sp"
        deck.write_text(command_deck(bench, header, cells))
        print(f"running {deck.name}", flush=True)
        text = spice.run(deck, folder)
        figure = spice.read_figures(text, ["headroom_mv"])
        print(f"headroom_mv = {figure['headroom_mv']:.6g}", flush=True)
    except (spice.SpiceOutputError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post = subprocess.run([sys.executable, "-m", "nemtrim.post", bench], cwd=ROOT)
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
