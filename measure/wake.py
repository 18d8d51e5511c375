"""Offset, timing, current and Vce figures of the wake bench."""

import re
from pathlib import Path

from .common import (LO_HZ, first_crossing, lo_periods, main_guard, report, run_folder,
                     supply)
from .waveform import MeasurementError, mean, read_wrdata

PROBES = Path("benches/vce_probes.inc")
COLUMNS = ["vif", "en", "ready", "strobe", "idda"]
OFFSET_SETTLE = 20e-9
OFFSET_WINDOW = 100e-9
RAW_WINDOW = 20e-9
VCE_LINE = re.compile(r"^(vce_\w+)\s*=\s*(\S+)", re.MULTILINE)
MEAS_LINE = re.compile(r"^\.meas\s+tran\s+(vce_\w+)\s", re.MULTILINE | re.IGNORECASE)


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


def largest_vce(log_text, probe_text):
    """Largest of the printed vce_* measures; every probe must have printed."""
    expected = {name.lower() for name in MEAS_LINE.findall(probe_text)}
    if not expected:
        raise MeasurementError("the probe file lists no vce measure")
    found = {}
    for name, value in VCE_LINE.findall(log_text):
        try:
            found[name.lower()] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {value}") from error
    missing = sorted(expected - found.keys())
    if missing:
        raise MeasurementError(f"{len(missing)} vce measures missing, first {missing[0]}")
    return max(found[name] for name in expected)


def main():
    folder = run_folder()
    figures = wake_figures(read_wrdata(folder / "wake.dat", COLUMNS), supply("SIGNOFF_VDDL"))
    try:
        log_text = (folder / "run.log").read_text()
        probe_text = PROBES.read_text()
    except OSError as error:
        raise MeasurementError(str(error)) from error
    figures["vce_max_v"] = largest_vce(log_text, probe_text)
    report(figures)


if __name__ == "__main__":
    main_guard(main)
