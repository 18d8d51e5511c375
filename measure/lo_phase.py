"""I/Q phase and amplitude of the quadrature LO buffer alone, worst over the LO third harmonic's phase."""

from .common import main_guard, report, run_folder
from .iq import HARMONIC_PHASES_DEG, check_drives, lo_drive, row_lo_peak
from .lo_iq import quadrature, window
from .waveform import read_wrdata, unwrapped, worst_over_phase

COLUMNS = ["vlo", "lo_i", "lo_q"]


def record_path(folder, phase):
    return folder / f"lo_phase_{phase}.dat"


def phase_figures(records, lo_peak=None):
    """Worst phase error and imbalance over the harmonic's phase, the smaller follower swing, and each record's own."""
    start, stop = window()
    check_drives({phase: lo_drive(record, start, stop - start) for phase, record in records.items()}, lo_peak)

    singles = {phase: quadrature(record) for phase, record in records.items()}
    # unwrapped about the first record, so that an output near 180 degrees out does not fit as a sinusoid
    deviations = unwrapped({phase: single["phase_error_deg"] for phase, single in singles.items()},
                           singles[HARMONIC_PHASES_DEG[0]]["phase_error_deg"])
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
    report(phase_figures(records, row_lo_peak()))


if __name__ == "__main__":
    main_guard(main)
