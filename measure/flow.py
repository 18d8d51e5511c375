"""Stock OpenROAD flow on the calibration sequencer at one and two channels: routed slack and violations."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .common import ROOT, main_guard, report, run_folder
from .waveform import MeasurementError

FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
RTL = ROOT / "rtl" / "cal_sequencer.sv"
DESIGN = Path("ihp-sg13g2/cal_sequencer/base")
CORNERS = ["slow", "fast"]

# channels, work folder and figure prefix of each width
WIDTHS = [(1, "flow", ""), (2, "flow_iq", "iq_")]

CORNER_LINE = re.compile(r"^corner (\S+)$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", re.MULTILINE)
CHECK_FIGURE = re.compile(r"^(cell_count|core_area_um2) = (\S+)$", re.MULTILINE)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what}: unreadable value {text}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text}, so no path was timed")
    return value


def only(matches, what):
    if len(matches) != 1:
        count = "no" if not matches else str(len(matches))
        raise MeasurementError(f"{count} lines of {what}, expected one")
    return matches[0]


def parse_timing(log_text, corner):
    """Worst setup and hold slack in ns of one corner's timing log."""
    corners = CORNER_LINE.findall(log_text)
    if corners != [corner]:
        raise MeasurementError(f"the {corner} timing log names the corners {corners}")
    found = WORST_SLACK.findall(log_text)
    if sorted(kind for kind, _ in found) != ["max", "min"]:
        raise MeasurementError(f"the {corner} timing log needs one worst max and one worst min slack")
    slacks = dict(found)
    return (finite(slacks["max"], f"setup slack at {corner}"),
            finite(slacks["min"], f"hold slack at {corner}"))


def parse_check_setup(text, corner):
    """check_setup writes nothing for a design whose every endpoint is constrained."""
    if text.strip():
        first = text.strip().splitlines()[0]
        raise MeasurementError(f"check_setup at {corner}: {first}")


def parse_routing(log_text, drc_text):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    counts = list(ROUTE_COUNT.finditer(log_text))
    if not counts:
        raise MeasurementError("the detailed route log has no violation count")
    if ROUTE_DONE not in log_text[counts[-1].end():]:
        raise MeasurementError("detailed routing did not complete")
    violations = int(counts[-1].group(1))
    entries = len(DRC_ENTRY.findall(drc_text))
    if entries != violations:
        raise MeasurementError(
            f"the router counted {violations} violations and its DRC report lists {entries}")
    return violations


def parse_checks(text):
    """Antenna violations, cell count and core area of the final design."""
    nets = int(only(ANTENNA_NETS.findall(text), "antenna net violations"))
    pins = int(only(ANTENNA_PINS.findall(text), "antenna pin violations"))
    if (nets == 0) != (pins == 0):
        raise MeasurementError(f"{nets} antenna nets but {pins} antenna pins")
    figures = dict(CHECK_FIGURE.findall(text))
    if len(CHECK_FIGURE.findall(text)) != len(figures):
        raise MeasurementError("the final checks print a figure twice")
    for name in ("cell_count", "core_area_um2"):
        if name not in figures:
            raise MeasurementError(f"the final checks printed no {name}")
    try:
        cells = int(figures["cell_count"])
    except ValueError as error:
        raise MeasurementError(f"cell_count: unreadable value {figures['cell_count']}") from error
    area = finite(figures["core_area_um2"], "core_area_um2")
    if cells <= 0 or area <= 0:
        raise MeasurementError(f"{cells} cells on {area:g} um2")
    return nets, cells, area


def figures(work):
    """Every figure of a finished flow in the folder `work`."""
    work = Path(work)
    if not (work / "results" / DESIGN / "6_final.odb").is_file():
        raise MeasurementError(f"the flow in {work} left no 6_final.odb")

    slack = {}
    for corner in CORNERS:
        parse_check_setup(read(work / f"check_setup_{corner}.rpt"), corner)
        slack[corner] = parse_timing(read(work / f"timing_{corner}.log"), corner)

    routing = parse_routing(read(work / "logs" / DESIGN / "5_2_route.log"),
                            read(work / "reports" / DESIGN / "5_route_drc.rpt"))
    antennas, cells, area = parse_checks(read(work / "checks.log"))

    result = {"worst_slack_ns": min(min(pair) for pair in slack.values())}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack[corner][0]
        result[f"hold_slack_{corner}_ns"] = slack[corner][1]
    result.update({
        "violations": routing + antennas,
        "routing_violations": routing,
        "antenna_violations": antennas,
        "cell_count": cells,
        "core_area_um2": area,
    })
    return result


def start_flow(work, channels):
    return subprocess.Popen([str(FLOW_SCRIPT), str(work), str(channels)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else run_folder()

    # both widths at once, two threads each
    runs = []
    for channels, name, prefix in WIDTHS:
        work = folder / name
        # the flow always starts afresh, so no report of an older RTL is read
        if work.exists():
            shutil.rmtree(work)
        runs.append((channels, work, prefix, start_flow(work, channels)))

    failed = []
    for channels, work, prefix, run in runs:
        _, errors = run.communicate()
        if run.returncode != 0:
            failed.append(f"the flow at {channels} channels failed: {errors.strip()}")
    if failed:
        raise MeasurementError("; ".join(failed))

    result = {}
    for channels, work, prefix, run in runs:
        if read(work / "src" / RTL.name) != read(RTL):
            raise MeasurementError(f"{RTL.name} changed while the flow ran")
        result.update({prefix + name: value for name, value in figures(work).items()})
    report(result)


if __name__ == "__main__":
    main_guard(main)
