"""Conversion gain and the function check, from a record of the IF and RF differences."""

import math

from .common import IF_HZ, RF_HZ, first_crossing
from .waveform import MeasurementError, tone

COLUMNS = ["vif", "vrf"]
# Coherent for 20 MHz, 2.42 GHz and 2.44 GHz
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


def clean_tone(record, window_start, if_amplitude):
    """True when the IF tone stands well above its neighbouring bins."""
    time = record["time"]
    stop = window_start + WINDOW
    sides = max(tone(time, record["vif"], f, window_start, stop)[0] for f in SIDE_BINS_HZ)
    return if_amplitude > TONE_OVER_SIDES * sides


def ready_held(record, vddl, until):
    """True when ready rose and stayed high up to `until`."""
    time = record["time"]
    try:
        ready_at = first_crossing(time, record["ready"], vddl / 2)
    except MeasurementError:
        return False
    held = record["ready"][(time > ready_at) & (time <= until)]
    return bool(held.size and held.min() > vddl / 2)


def conversion(record, window_start, vddl):
    """Gain in dB and the functional flag (1 when ready held through the window and the IF tone is clean)."""
    gain_db, if_amplitude = conversion_gain(record, window_start)
    held = ready_held(record, vddl, window_start + WINDOW)
    functional = int(held and clean_tone(record, window_start, if_amplitude) and gain_db > 0)
    return gain_db, functional
