"""Third-order products on both sides of a two-tone record of the transistors."""

import math

from .common import IF_HZ, main_guard, report, run_folder, supply
from .model import IM3_FLOOR, two_tone_levels
from .waveform import MeasurementError, read_wrdata, tone

SPACING_HZ = 1e6
# 1 us from 300 ns, coherent for 19 to 22 MHz, 2.42, 2.44 and 2.441 GHz
WINDOW = (300e-9, 1300e-9)


def im3_sides(record, window=WINDOW):
    """IM3 below the lower and above the upper tone, each in dB of its neighbouring fundamental."""
    start, stop = window
    time, value = record["time"], record["vif"]
    amplitudes = {name: tone(time, value, frequency, start, stop)[0]
                  for name, frequency in (("low", IF_HZ), ("high", IF_HZ + SPACING_HZ),
                                          ("im3_low", IF_HZ - SPACING_HZ),
                                          ("im3_high", IF_HZ + 2 * SPACING_HZ))}
    floor = IM3_FLOOR * max(amplitudes["low"], amplitudes["high"])
    for name, amplitude in amplitudes.items():
        if amplitude <= floor:
            raise MeasurementError(f"no {name} tone above the numerical floor")
    levels = {name: 20 * math.log10(amplitude) for name, amplitude in amplitudes.items()}
    return levels["im3_low"] - levels["low"], levels["im3_high"] - levels["high"], levels["low"]


def main():
    record = read_wrdata(run_folder() / "two_tone.dat", ["vif"])
    im3_low, im3_high, fundamental = im3_sides(record)
    fundamental_worst, product_worst = two_tone_levels(record, WINDOW)
    report({
        "tone_dbm": supply("SIGNOFF_TONE_DBM"),
        "fundamental_dbv": fundamental,
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "im3_dbc": product_worst - fundamental_worst,
    })


if __name__ == "__main__":
    main_guard(main)
