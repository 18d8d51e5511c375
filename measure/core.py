"""Conversion gain of the core bench, from its wrdata record."""

from .common import main_guard, report, run_folder
from .convert import COLUMNS, conversion_gain
from .waveform import read_wrdata

# Coherent for 20 MHz, 2.42 GHz and 2.44 GHz; the deck starts from its operating point
WINDOW_START = 50e-9


def main():
    record = read_wrdata(run_folder() / "core.dat", COLUMNS[:2])
    gain_db, _ = conversion_gain(record, WINDOW_START)
    report({"gain_db": gain_db})


if __name__ == "__main__":
    main_guard(main)
