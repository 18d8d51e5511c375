"""Offset and timing figures of the calibrate bench, with the wake bench's measurement."""

from .common import main_guard, report, run_folder, supply
from .wake import CALIBRATE_COLUMNS, wake_figures
from .waveform import read_wrdata


def main():
    record = read_wrdata(run_folder() / "calibrate.dat", CALIBRATE_COLUMNS)
    report(wake_figures(record, supply("SIGNOFF_VDDL")))


if __name__ == "__main__":
    main_guard(main)
