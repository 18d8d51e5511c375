"""Gain, imbalance, phase error and wake figures of the quadrature pair's benches."""

import math
import os
import sys
from pathlib import Path

from .common import IF_HZ, LO_HZ, main_guard, report, run_folder, supply
from .convert import WINDOW, conversion, conversion_gain
from .wake import GAIN_WINDOW_START, PHASES, run_vce, wake_figures
from .waveform import MeasurementError, read_wrdata, tone, unwrapped, worst_over_phase, wrap_degrees

CORE_COLUMNS = ["vifi", "vifq", "vrf"]
PHASE_COLUMNS = CORE_COLUMNS + ["vlo"]
WAKE_COLUMNS = ["vifi", "vifq", "vrf", "en", "ready", "strobe", "idda"]
PROBES = Path("benches/vce_probes_iq.inc")

# Coherent for 20 MHz, 2.42 GHz and 2.44 GHz. The core deck starts from its operating
# point, and from 20 ns on each figure reads within 0.001 dB and 0.001 degree of a 50 to
# 150 ns window at every corner.
CORE_WINDOW_START = 20e-9
CORE_WINDOW = 50e-9

# The LO buffer's Q outputs lag its I outputs by 90 degrees. With the RF above the LO,
# each IF keeps the RF phase minus its LO phase, so the Q channel's IF leads I's by 90.
QUADRATURE_DEG = 90.0

# The LO third harmonic's phases of the phases bench, one record each. The error is a constant plus
# a sinusoid in that phase, so three equally spaced phases give its worst exactly.
HARMONIC_PHASES_DEG = (0, 120, 240)

# How closely the records' LO must agree, so that they differ in the harmonic's phase alone.
# The tolerances cover reading the tones from the 10 ps steps of different runs, which puts the
# fundamental about 0.2 % low.
LO_FUNDAMENTAL_TOLERANCE = 5e-3
LO_HARMONIC_TOLERANCE = 1e-2
LO_PHASE_TOLERANCE_DEG = 0.5


def channel(record, name):
    """The record with one channel's IF as vif, the form measure.convert reads."""
    if name not in record:
        raise MeasurementError(f"no column {name}")
    return {**record, "vif": record[name]}


def quadrature(record, start, window):
    """Gain of each channel, their imbalance, and the IF phase's distance from quadrature."""
    time = record["time"]
    stop = start + window
    gains, phases = {}, {}
    for name in ("i", "q"):
        gains[name], amplitude = conversion_gain(channel(record, f"vif{name}"), start, window)
        if amplitude <= 0:
            raise MeasurementError(f"no IF tone in the {name.upper()} channel")
        phases[name] = tone(time, record[f"vif{name}"], IF_HZ, start, stop)[1]

    # wrapped into -180..180, so a swap or an inverted channel reads near 180;
    # positive when Q leads I by more than 90
    deviation = wrap_degrees(math.degrees(phases["q"] - phases["i"]) - QUADRATURE_DEG)
    return {
        "gain_db": min(gains.values()),
        "gain_i_db": gains["i"],
        "gain_q_db": gains["q"],
        "gain_difference_db": gains["i"] - gains["q"],
        "phase_deviation_deg": deviation,
        "imbalance_db": abs(gains["i"] - gains["q"]),
        "phase_error_deg": abs(deviation),
    }


def lo_drive(record, start, window):
    """Amplitude of the LO EMF's fundamental, its phase, and the third harmonic's level and phase in degrees.

    The harmonic's phase is that of the source's sin(), against the fundamental's zero.
    """
    time, stop = record["time"], start + window
    fundamental, fundamental_phase = tone(time, record["vlo"], LO_HZ, start, stop)
    harmonic, harmonic_phase = tone(time, record["vlo"], 3 * LO_HZ, start, stop)
    if fundamental <= 0:
        raise MeasurementError("no LO in the record")
    return {
        "fundamental": fundamental,
        "fundamental_phase_deg": math.degrees(fundamental_phase),
        "harmonic_ratio": harmonic / fundamental,
        "harmonic_phase_deg": wrap_degrees(math.degrees(harmonic_phase - 3 * fundamental_phase) - 180.0),
    }


def check_drives(drives, lo_peak=None):
    """Fail unless the records' LO differ in the harmonic's phase alone, each at its stated phase."""
    first = drives[HARMONIC_PHASES_DEG[0]]
    for phase, drive in drives.items():
        if abs(drive["fundamental"] / first["fundamental"] - 1) > LO_FUNDAMENTAL_TOLERANCE:
            raise MeasurementError(f"the LO fundamental at harmonic phase {phase} differs from the first record's")
        if abs(wrap_degrees(drive["fundamental_phase_deg"] - first["fundamental_phase_deg"])) > LO_PHASE_TOLERANCE_DEG:
            raise MeasurementError(f"the LO fundamental's phase at harmonic phase {phase} differs from the first record's")
        if abs(drive["harmonic_ratio"] / first["harmonic_ratio"] - 1) > LO_HARMONIC_TOLERANCE:
            raise MeasurementError(f"the LO harmonic's level at harmonic phase {phase} differs from the first record's")
        if abs(wrap_degrees(drive["harmonic_phase_deg"] - phase)) > LO_PHASE_TOLERANCE_DEG:
            raise MeasurementError(
                f"the record of harmonic phase {phase} has its harmonic at {drive['harmonic_phase_deg']:.2f} degrees")
    # the EMF of both sides is twice each source's peak
    if lo_peak is not None and abs(first["fundamental"] / (2 * lo_peak) - 1) > LO_FUNDAMENTAL_TOLERANCE:
        raise MeasurementError(f"the LO reads {first['fundamental'] / 2:.4f} V a side, not lo_peak = {lo_peak:g} V")


def row_lo_peak():
    """The LO level a row's at = {lo_peak = ...} sets, which reaches a script as SIGNOFF_LO_PEAK, or None."""
    return supply("SIGNOFF_LO_PEAK") if "SIGNOFF_LO_PEAK" in os.environ else None


def phases_figures(records, lo_peak=None):
    """Worst imbalance and phase error over the LO harmonic's phase, with the signed value of each record."""
    window = (CORE_WINDOW_START, CORE_WINDOW)
    drives = {phase: lo_drive(record, *window) for phase, record in records.items()}
    check_drives(drives, lo_peak)

    singles = {phase: quadrature(record, *window) for phase, record in records.items()}
    gain_differences = {phase: single["gain_difference_db"] for phase, single in singles.items()}
    # unwrapped about the first record, so that a channel near 180 degrees out does not fit as a sinusoid
    deviations = unwrapped({phase: single["phase_deviation_deg"] for phase, single in singles.items()},
                           singles[HARMONIC_PHASES_DEG[0]]["phase_deviation_deg"])
    figures = {}
    figures["imbalance_db"], figures["imbalance_worst_phase_deg"] = worst_over_phase(gain_differences)
    figures["phase_error_deg"], figures["phase_error_worst_phase_deg"] = worst_over_phase(deviations)
    figures |= {f"gain_difference_{phase}_db": value for phase, value in gain_differences.items()}
    figures |= {f"phase_deviation_{phase}_deg": value for phase, value in deviations.items()}

    first = drives[HARMONIC_PHASES_DEG[0]]
    figures["lo_peak_v"] = first["fundamental"] / 2
    figures["lo_harmonic_dbc"] = 20 * math.log10(first["harmonic_ratio"])
    return figures


def pair_wake_figures(record, vddl):
    """Offsets, timing, current, function and conversion of the whole pair."""
    figures = {}
    offsets = {}
    for name in ("i", "q"):
        single = wake_figures(channel(record, f"vif{name}"), vddl)
        offsets[name] = single["offset_mv"]
        figures[f"offset_{name}_mv"] = single["offset_mv"]
        figures[f"offset_raw_{name}_mv"] = single["offset_raw_mv"]
    figures["offset_mv"] = max(offsets.values())
    figures["t_ready_ns"] = single["t_ready_ns"]
    figures["idda_ma"] = single["idda_ma"]

    functional = [conversion(channel(record, f"vif{name}"), GAIN_WINDOW_START, vddl)[1]
                  for name in ("i", "q")]
    figures["functional"] = int(all(functional))
    figures.update(quadrature(record, GAIN_WINDOW_START, WINDOW))
    return figures


def core_main(folder):
    record = read_wrdata(folder / "iq_core.dat", CORE_COLUMNS)
    report(quadrature(record, CORE_WINDOW_START, CORE_WINDOW))


def phases_main(folder):
    records = {phase: read_wrdata(folder / f"iq_phases_{phase}.dat", PHASE_COLUMNS)
               for phase in HARMONIC_PHASES_DEG}
    report(phases_figures(records, row_lo_peak()))


def wake_main(folder):
    record = read_wrdata(folder / "iq_wake.dat", WAKE_COLUMNS)
    figures = pair_wake_figures(record, supply("SIGNOFF_VDDL"))
    vce, peak = run_vce(folder, PROBES, PHASES)
    figures.update(vce)
    report(figures)
    print(peak)


BENCHES = {"core": core_main, "phases": phases_main, "wake": wake_main}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m measure.iq {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main_guard(main)
