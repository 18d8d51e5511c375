import math

import numpy as np
import pytest

from measure import two_tone
from measure.waveform import MeasurementError


def record(low, high, im3_low, im3_high):
    time = np.arange(0, 1301e-9, 50e-12)
    value = sum(amplitude * np.sin(2 * np.pi * frequency * time)
                for amplitude, frequency in ((low, 20e6), (high, 21e6), (im3_low, 19e6), (im3_high, 22e6)))
    return {"time": time, "vif": value}


@pytest.mark.parametrize("first,second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_each_side_against_its_own_tone(first, second):
    below, above, fundamental = two_tone.im3_sides(record(0.1, 0.05, first, second))
    assert below == pytest.approx(20 * math.log10(first / 0.1), abs=0.01)
    assert above == pytest.approx(20 * math.log10(second / 0.05), abs=0.01)
    assert fundamental == pytest.approx(-20.0, abs=0.01)


def test_a_missing_product_fails():
    with pytest.raises(MeasurementError):
        two_tone.im3_sides(record(0.1, 0.1, 0.0, 1e-3))
