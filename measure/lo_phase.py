"""I/Q phase and amplitude of the quadrature LO buffer alone, worst over the LO third harmonic's phase."""

import os

from .common import main_guard, report, run_folder, supply
from .iq import HARMONIC_PHASES_DEG, check_drives, lo_drive
from .lo_iq import quadrature, window
from .waveform import read_wrdata, worst_over_phase, wrap_degrees

COLUMNS = ["vlo", "lo_i", "lo_q"]


def record_path(folder, phase):
    return folder / f"lo_phase_{phase}.dat"


def phase_figures(records, lo_peak=None):
    """Worst phase error and imbalance over the harmonic's phase, the smaller follower swing, and each record's own."""
    start, stop = window()
    check_drives({phase: lo_drive(record, start, stop - start) for phase, record in records.items()}, lo_peak)

    singles = {phase: quadrature(record) for phase, record in records.items()}
    # unwrapped about the first record, so that an output near 180 degrees out does not fit as a sinusoid
    first = singles[HARMONIC_PHASES_DEG[0]]["phase_error_deg"]
    deviations = {phase: first + wrap_degrees(single["phase_error_deg"] - first) for phase, single in singles.items()}
    ratios = {phase: single["amplitude_ratio_db"] for phase, single in singles.items()}

    figures = {}
    figures["phase_error_deg"], figures["phase_error_worst_phase_deg"] = worst_over_phase(deviations)
    figures["imbalance_db"], figures["imbalance_worst_phase_deg"] = worst_over_phase(ratios)
    figures["lo_amplitude_v"] = min(min(single["lo_i_amplitude_v"], single["lo_q_amplitude_v"])
                                    for single in singles.values())
    figures |= {f"phase_deviation_{phase}_deg": value for phase, value in deviations.items()}
    figures |= {f"amplitude_ratio_{phase}_db": value for phase, value in ratios.items()}
    return figures


def main():
    folder = run_folder()
    records = {phase: read_wrdata(record_path(folder, phase), COLUMNS) for phase in HARMONIC_PHASES_DEG}
    # a row's at = {lo_peak = ...} reaches this script as SIGNOFF_LO_PEAK
    lo_peak = supply("SIGNOFF_LO_PEAK") if "SIGNOFF_LO_PEAK" in os.environ else None
    report(phase_figures(records, lo_peak))


if __name__ == "__main__":
    main_guard(main)
