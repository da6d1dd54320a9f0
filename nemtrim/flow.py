"""Controller flow bench"""
import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sar_controller" / "base"
SDC = ROOT / "flow" / "sar_controller.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets",
                 "detailedroute__antenna__violating__pins")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    """A report that the figures need is missing or can't be read."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(path):
    """Detailed-route DRC errors plus the nets and pins that break the antenna rule."""
    try:
        metrics = json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    counts = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{path} has no count {key}")
        counts[key] = value
    return counts


def route_drc_markers(path):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", read_report(path), re.MULTILINE))


def drc_violations(path):
    """Markers in the KLayout DRC report of the final GDS."""
    try:
        database = ElementTree.fromstring(read_report(path))
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path} is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if database.tag != "report-database" or categories is None or items is None:
        raise FlowReportError(f"{path} is not a report database")
    if not categories.findall("category"):
        raise FlowReportError(f"{path} lists no rule")
    return len(items.findall("item"))


def timing_slacks(text, source="timing log"):
    """Worst setup and hold slack, in ns, from the log of flow/timing.tcl."""
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"{source} gives {len(found)} values of {name}")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"{source} gives {name} = {found[0]}, no number")
        value = float(found[0])
        # OpenSTA reports a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{source} gives {name} = {found[0]}: no path was timed")
        slacks[name] = value
    return slacks["setup_slack_ns"], slacks["hold_slack_ns"]


def design_summary(path):
    """Cell count, die and utilisation of the final design, for the log."""
    try:
        metrics = json.loads(read_report(path))
        cells = metrics["finish__design__instance__count__stdcell"]
        taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
        die = metrics["finish__design__die__area"]
        utilisation = metrics["finish__design__instance__utilization"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowReportError(f"{path} can't be read: {error}") from None
    return (f"{cells - taps} cells besides {taps} taps and the fill, die {die:.0f} um2, "
            f"core utilisation {100 * utilisation:.0f}%")


def run_flow(log_path):
    print(f"flow: make flow, log in {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["make", "flow"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"make flow failed with exit code {result.returncode}, see {log_path}")
    print(f"flow: stock flow took {time.monotonic() - start:.0f} s", flush=True)


def run_timing(corner, out):
    results = WORK / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        read_report(results / name)
    environment = dict(os.environ,
                       TIMING_LIBERTY=str(LIBERTY / CORNERS[corner]),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       CONTROLLER_SDC=str(SDC))
    log_path = out / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING_SCRIPT)],
                                cwd=out, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"timing at the {corner} corner failed, see {log_path}")
    setup, hold = timing_slacks(read_report(log_path), log_path)
    print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    return min(setup, hold)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", WORK.parent / "flow_bench"))
    out.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(out / "flow.log")

        # Count routing and layout violations
        route = route_violations(WORK / "logs" / STAGE / "5_2_route.json")
        markers = route_drc_markers(WORK / "reports" / STAGE / "5_route_drc.rpt")
        if markers != route["detailedroute__route__drc_errors"]:
            raise FlowReportError(f"the router's DRC report lists {markers} markers against "
                                  f"{route['detailedroute__route__drc_errors']} in its metrics")
        drc = drc_violations(WORK / "reports" / STAGE / "6_drc.lyrdb")
        print("flow: route DRC %d, antenna nets %d, antenna pins %d, KLayout DRC %d"
              % (*route.values(), drc), flush=True)
        print(f"flow: {design_summary(WORK / 'logs' / STAGE / '6_report.json')}", flush=True)

        # Time each corner alone
        slacks = {corner: run_timing(corner, out) for corner in CORNERS}
    except (FlowReportError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {sum(route.values()) + drc}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
