import math

import numpy as np
import pytest

from measure import core
from measure.waveform import MeasurementError


def write_record(folder, if_amplitude, rf_amplitude, stop=150e-9):
    time = np.arange(0, stop + 1e-12, 2e-12)
    vif = if_amplitude * np.sin(2 * np.pi * 20e6 * time) + 0.3 * np.sin(2 * np.pi * 2.42e9 * time)
    vrf = rf_amplitude * np.sin(2 * np.pi * 2.44e9 * time)
    np.savetxt(folder / "core.dat", np.column_stack([time, vif, time, vrf]))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    core.main()
    return capsys.readouterr().out


def test_core_gain_of_a_known_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, 0.1, 0.02)
    out = run(tmp_path, monkeypatch, capsys)
    assert float(out.split("=")[1]) == pytest.approx(20 * math.log10(5), abs=0.01)


def test_core_loss_reads_negative(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, 0.01, 0.02)
    out = run(tmp_path, monkeypatch, capsys)
    gain = float(out.split("=")[1])
    assert gain == pytest.approx(-6.02, abs=0.01)


def test_core_record_too_short_or_missing_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)
    write_record(tmp_path, 0.1, 0.02, stop=120e-9)
    with pytest.raises(MeasurementError):
        run(tmp_path, monkeypatch, capsys)
