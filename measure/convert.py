"""Conversion gain of the convert bench, from its wrdata record."""

import math

from .common import IF_HZ, RF_HZ, first_crossing, main_guard, report, run_folder, supply
from .waveform import MeasurementError, read_wrdata, tone

COLUMNS = ["vif", "vrf", "ready"]
# Coherent for 20 MHz, 2.42 GHz and 2.44 GHz; the tone starts at 815 ns in the deck
WINDOW_START = 850e-9
WINDOW = 100e-9
# Neighbouring bins that share the window's coherence, for the tone check
SIDE_BINS_HZ = (10e6, 30e6)
TONE_OVER_SIDES = 10.0


def conversion_gain(record, window_start, window=WINDOW):
    """IF over RF amplitude in dB, one DFT bin each, and the IF amplitude."""
    time = record["time"]
    stop = window_start + window
    if_amplitude, _ = tone(time, record["vif"], IF_HZ, window_start, stop)
    rf_amplitude, _ = tone(time, record["vrf"], RF_HZ, window_start, stop)
    if rf_amplitude <= 0:
        raise MeasurementError("no RF tone at the pins")
    gain_db = 20 * math.log10(if_amplitude / rf_amplitude) if if_amplitude > 0 else -math.inf
    return gain_db, if_amplitude


def conversion(record, window_start, vddl):
    """Gain in dB and the functional flag (1 when ready rose and the IF tone is clean)."""
    time = record["time"]
    stop = window_start + WINDOW
    gain_db, if_amplitude = conversion_gain(record, window_start)
    sides = max(tone(time, record["vif"], f, window_start, stop)[0] for f in SIDE_BINS_HZ)
    try:
        ready_at = first_crossing(time, record["ready"], vddl / 2)
        ready_held = bool(record["ready"][time >= ready_at][1:].min() > vddl / 2)
    except MeasurementError:
        ready_held = False
    clean = if_amplitude > TONE_OVER_SIDES * sides
    functional = int(ready_held and clean and gain_db > 0)
    return gain_db, functional


def main():
    record = read_wrdata(run_folder() / "convert.dat", COLUMNS)
    gain_db, functional = conversion(record, WINDOW_START, supply("SIGNOFF_VDDL"))
    report({"gain_db": gain_db, "functional": functional})


if __name__ == "__main__":
    main_guard(main)
