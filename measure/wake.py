"""Offset, timing, current, conversion and Vce figures of the wake bench."""

import re
from pathlib import Path

from .common import first_crossing, lo_periods, main_guard, report, run_folder, supply
from .convert import conversion
from .waveform import MeasurementError, mean, read_wrdata

PROBES = Path("benches/vce_probes.inc")
COLUMNS = ["vif", "vrf", "en", "ready", "strobe", "idda"]
# the calibrate bench records no RF
CALIBRATE_COLUMNS = ["vif", "en", "ready", "strobe", "idda"]
OFFSET_SETTLE = 20e-9
OFFSET_WINDOW = 50e-9
RAW_WINDOW = 20e-9

# the -30 dBm tone starts at 885 ns in the deck
GAIN_WINDOW_START = 920e-9

# Vce phases, from the fixed times of the wake deck
# en rises at 61 ns and the first strobe comes on the clock edge at 450 ns. The search
# phase holds the offset window and the -30 dBm tone. The burst window runs on to the
# fall of en at 1140 ns, so that the windows cover the whole run.
PHASES = {
    "ramp": (0.0, 61e-9),
    "wake": (61e-9, 450e-9),
    "search": (450e-9, 1020e-9),
    "burst": (1020e-9, 1140e-9),
    "shutdown": (1140e-9, None),
}

# The wake_steps deck drops en at 460 ns, just after the LO buffer is on and the first
# trial is set, and stops once the shutdown is over.
STEPS_PHASES = {
    "ramp": (0.0, 61e-9),
    "wake": (61e-9, 460e-9),
    "shutdown": (460e-9, None),
}
MEAS_LINE = re.compile(r"^\.meas\s+tran\s+(\w+)\s+max\s", re.MULTILINE | re.IGNORECASE)
RESULT_LINE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S+)(?:[ \t]+at=[ \t]*(\S+))?", re.MULTILINE)


def wake_figures(record, vddl):
    """Offsets in mV, enable to ready in ns and supply current in mA."""
    time = record["time"]
    t_en = first_crossing(time, record["en"], vddl / 2)
    t_ready = first_crossing(time, record["ready"], vddl / 2, after=t_en)

    # raw offset: trim at mid-scale, the LO periods just before the first strobe
    t_strobe = first_crossing(time, record["strobe"], vddl / 2, after=t_en)
    raw_span = lo_periods(RAW_WINDOW)
    offset_raw = mean(time, record["vif"], t_strobe - raw_span, t_strobe)

    start = t_ready + OFFSET_SETTLE
    span = lo_periods(OFFSET_WINDOW)
    offset = mean(time, record["vif"], start, start + span)
    idda = -mean(time, record["idda"], start, start + span)
    return {
        "offset_mv": abs(offset) * 1e3,
        "offset_raw_mv": abs(offset_raw) * 1e3,
        "t_ready_ns": (t_ready - t_en) * 1e9,
        "idda_ma": idda * 1e3,
    }


def phase_vce(log_text, probe_text, phases=PHASES):
    """Largest Vce of each phase, and the overall peak as (phase, probe, time, value).

    Every measure of the probe file must have printed its value and time.
    """
    expected = [name.lower() for name in MEAS_LINE.findall(probe_text)]
    if not expected:
        raise MeasurementError("the probe file lists no vce measure")
    wanted = set(expected)
    found = {}
    for name, value, at in RESULT_LINE.findall(log_text):
        name = name.lower()
        if name not in wanted:
            continue
        try:
            found[name] = (float(value), float(at))
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {value} at {at}") from error
    missing = [name for name in expected if name not in found]
    if missing:
        raise MeasurementError(f"{len(missing)} vce measures missing, first {missing[0]}")

    largest = {}
    peak = None
    for name in expected:
        phase, probe = name.split("_", 1)
        if phase not in phases:
            raise MeasurementError(f"{name}: no phase {phase}")
        value, at = found[name]
        largest[phase] = max(largest.get(phase, value), value)
        if peak is None or value > peak[3]:
            peak = (phase, probe, at, value)
    absent = [phase for phase in phases if phase not in largest]
    if absent:
        raise MeasurementError(f"no vce measure in phase {absent[0]}")
    return largest, peak


def vce_figures(log_text, probe_text, phases=PHASES):
    """Per-phase and overall figures, and a line naming the device and time of the peak."""
    largest, (phase, probe, at, value) = phase_vce(log_text, probe_text, phases)
    figures = {f"vce_{name}_v": largest[name] for name in phases}
    figures["vce_max_v"] = value
    device = probe.removeprefix("vce_")
    return figures, f"vce peak {value:.4g} V on {device} at {at * 1e9:.2f} ns, {phase}"


def run_vce(folder, probes, phases):
    try:
        log_text = (folder / "run.log").read_text()
        probe_text = probes.read_text()
    except OSError as error:
        raise MeasurementError(str(error)) from error
    return vce_figures(log_text, probe_text, phases)


def main():
    folder = run_folder()
    vddl = supply("SIGNOFF_VDDL")
    record = read_wrdata(folder / "wake.dat", COLUMNS)
    figures = wake_figures(record, vddl)
    figures["gain_db"], figures["functional"] = conversion(record, GAIN_WINDOW_START, vddl)
    vce, peak = run_vce(folder, PROBES, PHASES)
    figures.update(vce)
    report(figures)
    print(peak)


if __name__ == "__main__":
    main_guard(main)
