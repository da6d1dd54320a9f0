#!/usr/bin/env python3
"""Datasheet from a sign-off run"""
import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nemtrim import headroom  # noqa: E402
from nemtrim.trim import netlist_text  # noqa: E402

TEMPLATE = ROOT / "tools" / "datasheet_template.rst"
OUT = ROOT / "doc" / "datasheet.rst"
MODEL_RECORD = ROOT / "doc" / "model_compare.rst"
CONFIGS = ("nemtrim", "lna_core")
MARKER = re.compile(r"@@([A-Z]+)@@")
TRIM_FIGURES = ("code", "s21_high_db", "gain_step_db", "done_ns", "power_mw", "drift_mv")
MODEL_FIGURES = ("code_reached", "post_trim_gain_db", "nf_difference_db", "nf_error_db")
CODES = 32

# Benches that simulate no netlist, and logic that runs inside a bench's netlist
NO_NETLIST = {
    "sar": "controller RTL in Icarus",
    "flow": "controller placed and routed by the stock OpenROAD flow on sky130hd",
}
LOGIC = {"trim": "controller RTL in Icarus through d_cosim"}


class DatasheetError(RuntimeError):
    """Raised when a report, log or record behind the datasheet is missing or garbled."""


# Configuration

def read_config(name):
    """A configuration with its included rows and corners, in their order."""
    path = ROOT / "signoff" / f"{name}.toml"
    data = tomllib.loads(path.read_text())
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        data["spec"] = included.get("spec", []) + data.get("spec", [])
        data["corner"] = included.get("corner", []) + data.get("corner", [])
    data["name"] = name
    return data


def instantiated(deck):
    """Every subcircuit that the deck's top level reaches, with its includes read in."""
    text = netlist_text(deck)
    cells = headroom.subcircuits(text)
    depth = 0
    reached = []
    for line in headroom.statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            reached.append([word for word in words if "=" not in word][-1].lower())
    seen = set()
    while reached:
        cell = reached.pop()
        if cell not in seen:
            seen.add(cell)
            reached += [child for _, _, child in cells.get(cell, {"instances": []})["instances"]]
    return seen


def core_parts(config):
    """Project subcircuits drawn inside a cell that has a layout, by cell."""
    parts = {}
    for cell in drawn_cells(config):
        schematic = ROOT / config["library"]["schematic"].format(cell=cell)
        parts[cell] = set(headroom.subcircuits(netlist_text(schematic))) - {cell}
    return parts


def drawn_cells(config):
    library = config["library"]
    if "layout" in library:
        return {cell: "extracted by Magic" for cell in library["cells"]}
    return {entry["name"]: "extracted, parallel fingers merged" if "extracted" in entry else "extracted by Magic"
            for entry in config.get("cell", []) if "layout" in entry}


def source(config, bench):
    """What netlists a bench's figures come from, by the configuration's cell and layout keys."""
    if bench["name"] in NO_NETLIST:
        return NO_NETLIST[bench["name"]]
    library = [cell.lower() for cell in config["library"]["cells"]]
    if "deck" in bench:
        reached = instantiated(ROOT / bench["deck"])
    elif "cell" in bench:
        reached = {cell.lower() for cell in ([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])}
    else:
        raise DatasheetError(f"bench {bench['name']} names no deck, no cell and no other source")
    drawn = drawn_cells(config)
    words = []
    for cell in sorted(reached & set(library)):
        if cell in drawn:
            words.insert(0, f"{cell} {drawn[cell]}")
    schematic = sorted(cell for cell in reached & set(library) if cell not in drawn)
    if schematic:
        words.append("schematic of " + ", ".join(schematic))
    for cell, parts in core_parts(config).items():
        borrowed = sorted(reached & parts) if cell not in reached else []
        if borrowed:
            words.append(f"{', '.join(borrowed)} from the schematic of {cell}")
    if not words:
        raise DatasheetError(f"bench {bench['name']} reaches no cell of the library")
    words += [LOGIC[bench["name"]]] if bench["name"] in LOGIC else []
    text = "; ".join(words)
    return f"model, from block runs on: {text}" if bench["name"] == "model" else text


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = "%g to %g%s" % (row["min"], row["max"], unit)
    elif "max" in row:
        text = "at most %g%s" % (row["max"], unit)
    elif "min" in row:
        text = "at least %g%s" % (row["min"], unit)
    else:
        text = "reported" + (f" ({row['unit']})" if row.get("unit") else "")
    if row.get("statistic"):
        text += ", %s of %d seeds" % (row["statistic"], row["samples"])
    elif row.get("samples"):
        text += ", every one of %d seeds" % row["samples"]
    if row.get("stretch") and not text.startswith("reported"):
        text += " (stretch)"
    return text


# Run reports and logs

def read_values(path, corners):
    """Values of each row at each corner; a sampled row gives every value that it printed."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or reader.fieldnames[:3] != ["row", "where", "value"]:
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            # "tt", "tt, sigma of 8 samples" or, for a row held on every seed, "tt sample 3"
            place = (record["where"] or "").split(",")[0].strip()
            corner = re.sub(r" sample \d+$", "", place)
            if corner not in corners:
                raise DatasheetError(f"{path}: {record['row']} is at '{record['where']}', not a corner")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {record['row']}: {record['value']!r} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        checks = {name: (check["status"], float(check["seconds"])) for name, check in report["checks"].items()}
        return report["verdict"], checks
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def log_figures(path, names):
    """The last 'name = number' of each name in a bench's log."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return found


# Sections

def number(value):
    return "%.4g" % value


def cell_text(samples):
    if not samples:
        return "not run"
    low, high = min(samples), max(samples)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def figures_section(configs, values, corners):
    rows = []
    missing = []
    for config in configs:
        benches = {bench["name"]: bench for bench in config.get("bench", [])}
        for row in config["spec"]:
            bench = row["figure"].split(".")[0]
            if bench not in benches:
                raise DatasheetError(f"row {row['name']} reads bench {bench}, which {config['name']}.toml lacks")
            measured = values[config["name"]].get(row["name"], {})
            held = row.get("corners", corners)
            if not measured:
                missing.append(row["name"])
            rows.append([row["name"], limit_text(row)]
                        + [cell_text(measured.get(corner, [])) if corner in held else "" for corner in corners]
                        + [source(config, benches[bench])])
    return list_table(["Row", "Limit"] + corners + ["Source"], rows, [16, 14] + [8] * len(corners) + [22]), missing


def checks_section(reports):
    rows = []
    for name, (verdict, checks) in reports.items():
        for check, (status, seconds) in checks.items():
            rows.append([f"{name}.toml", check, status, f"{seconds:.0f}"])
        rows.append([f"{name}.toml", "verdict", f"SIGNOFF {verdict}", ""])
    return list_table(["Configuration", "Check", "Result", "Seconds"], rows)


def ready_text(run, corners):
    """The startup bench's t_ready over the corners, in us."""
    ready = [log_figures(run / "nemtrim" / "spec" / "startup" / corner / "run.log", ["t_ready_ns"])["t_ready_ns"]
             for corner in corners]
    return ["%.2f to %.2f us" % (min(ready) / 1000, max(ready) / 1000)]


def trim_section(run, corners):
    rows = []
    for corner in corners:
        figures = log_figures(run / "nemtrim" / "spec" / "trim" / corner / "command.log", TRIM_FIGURES)
        rows.append([corner, f"{int(figures['code']):05b}", f"{figures['s21_high_db']:.2f}",
                     f"{figures['gain_step_db']:.2f}", f"{figures['done_ns']:.1f}", f"{figures['power_mw']:.2f}",
                     f"{figures['drift_mv']:.3f}"])
    return list_table(["Corner", "Code reached", "S21 high (dB)", "Gain step (dB)", "Done (ns)", "Power (mW)",
                       "Drift (mV)"], rows)


def model_section(run, corners, samples):
    rows = []
    for corner in corners:
        nominal = log_figures(run / "nemtrim" / "spec" / "model" / corner / "command.log", MODEL_FIGURES)
        sampled = [log_figures(run / "nemtrim" / "spec" / "model" / f"{corner}_sample_{seed}" / "command.log",
                               MODEL_FIGURES) for seed in range(1, samples + 1)]
        gains = [figures["post_trim_gain_db"] for figures in sampled]
        ends = sum(figures["code_reached"] in (0, CODES - 1) for figures in sampled)
        spread = max(abs(figures["nf_difference_db"]) for figures in sampled)
        rows.append([corner, f"{nominal['nf_error_db']:.2f}", f"{int(nominal['code_reached']):05b}",
                     f"{min(gains):.2f} to {max(gains):.2f}", f"{statistics.mean(gains):.2f}",
                     f"{statistics.stdev(gains):.2f}", str(ends), f"{spread:.2f}"])
    return list_table(["Corner", "NF error, nominal (dB)", "Code, nominal", f"Post-trim gain, {samples} seeds (dB)",
                       "Mean (dB)", "Sigma (dB)", "Seeds at an end code", "NF, two draws, largest (dB)"], rows)


def compare_section():
    """The summary of the model-against-transistor record, with the runs that it names."""
    if not MODEL_RECORD.is_file():
        raise DatasheetError(f"{MODEL_RECORD.relative_to(ROOT)} is missing")
    text = MODEL_RECORD.read_text()
    runs = re.findall(r"``(signoff sim [^`]+)``", text)
    cells = []
    for line in text.partition("\nSummary\n-------\n")[2].splitlines():
        if line.startswith("   * - "):
            cells.append([line[7:].strip()])
        elif line.startswith("     - ") and cells:
            cells[-1].append(line[7:].strip())
    if len(runs) < 2 or len(cells) < 2 or cells[0][0] != "Corner" or any(len(row) != 5 for row in cells):
        raise DatasheetError(f"{MODEL_RECORD.relative_to(ROOT)} has no summary table or names no runs")
    lines = [f"Model runs: ``{runs[0]}``. Transistor runs: ``{runs[1]}``. Both on the extracted core.", ""]
    return lines + list_table(["Corner", "Model mean (dB)", "Model sigma (dB)", "Transistor mean (dB)",
                               "Transistor sigma (dB)"], cells[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the folder holding each configuration's sign-off output")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()

    try:
        # Read the configurations and the run's reports
        configs = [read_config(name) for name in CONFIGS]
        corners = [corner["name"] for corner in configs[0]["corner"]]
        values = {}
        reports = {}
        for config in configs:
            folder = arguments.run / config["name"]
            print(f"datasheet: reading {folder}", flush=True)
            values[config["name"]] = read_values(folder / "spec" / "values.csv", corners)
            reports[config["name"]] = read_report(folder / "report.json")
        samples = next(row["samples"] for row in configs[0]["spec"] if row["name"] == "model_trim_spread")

        # Fill the template
        figures, missing = figures_section(configs, values, corners)
        sections = {
            "RUN": [arguments.name],
            "READY": ready_text(arguments.run, corners),
            "CHECKS": checks_section(reports),
            "FIGURES": figures,
            "TRIM": trim_section(arguments.run, corners),
            "MODEL": model_section(arguments.run, corners, samples),
            "COMPARE": compare_section(),
        }
        template = TEMPLATE.read_text()
        used = set(MARKER.findall(template))
        if used != set(sections):
            raise DatasheetError(f"the template's markers {sorted(used)} are not {sorted(sections)}")
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    lines = [f".. Generated by make datasheet (tools/datasheet.py) from tools/datasheet_template.rst and the",
             f"   sign-off reports and bench logs of {arguments.name}. Edit the template, not this file.", ""]
    for line in template.splitlines():
        match = MARKER.fullmatch(line.strip())
        if match:
            lines += sections[match.group(1)]
        else:
            lines.append(MARKER.sub(lambda found: " ".join(sections[found.group(1)]), line))
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {arguments.out}")
    if missing:
        print(f"datasheet: no value in this run for {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
