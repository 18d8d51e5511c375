import math

import numpy as np
import pytest

from measure import lo_phase
from measure.common import main_guard
from measure.iq import HARMONIC_PHASES_DEG
from measure.waveform import MeasurementError

LO_OMEGA = 2 * np.pi * 2.42e9
LO_PEAK = 0.447


def sinusoid(constant, amplitude, crest_deg):
    return lambda phase: constant + amplitude * math.cos(math.radians(phase - crest_deg))


FLAT = sinusoid(0.0, 0.0, 0.0)


def record(harmonic_deg, deviation_deg=0.0, ratio_db=0.0, lo_i=0.33, lo_peak=LO_PEAK):
    """Follower outputs with Q lagging I by 90 degrees less deviation_deg, and the LO EMF of lo_iq_drive.inc."""
    time = np.arange(0, 20.4e-9, 2e-12)
    angle = LO_OMEGA * time + 0.4
    lo_q = lo_i * 10 ** (ratio_db / 20)
    return {
        "time": time,
        "vlo": 2 * lo_peak * (np.sin(LO_OMEGA * time)
                              + 0.03162 * np.sin(3 * LO_OMEGA * time + math.radians(harmonic_deg))),
        "lo_i": lo_i * np.sin(angle) + 0.02 * np.sin(3 * angle),
        "lo_q": lo_q * np.sin(angle + math.radians(deviation_deg - 90.0)) + 0.02 * np.sin(3 * angle + 1.0),
    }


def records(deviation=FLAT, ratio=FLAT, **arguments):
    return {phase: record(phase, deviation(phase), ratio(phase), **arguments) for phase in HARMONIC_PHASES_DEG}


def write(folder, phase, single):
    table = np.column_stack([array for name in lo_phase.COLUMNS for array in (single["time"], single[name])])
    np.savetxt(lo_phase.record_path(folder, phase), table, fmt="%.9e")


def test_built_quadrature_reads_zero():
    figures = lo_phase.phase_figures(records())
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(0.0, abs=0.001)
    assert figures["lo_amplitude_v"] == pytest.approx(0.33, rel=1e-3)


def test_worst_phase_error_and_imbalance_over_the_harmonic_phase():
    deviation = sinusoid(-0.2, 0.5, 200.0)
    ratio = sinusoid(0.03, 0.04, 80.0)
    figures = lo_phase.phase_figures(records(deviation, ratio))
    assert figures["phase_error_deg"] == pytest.approx(0.7, abs=0.01)
    assert figures["phase_error_worst_phase_deg"] == pytest.approx(20.0, abs=2.0)
    assert figures["imbalance_db"] == pytest.approx(0.07, abs=0.001)
    assert figures["imbalance_worst_phase_deg"] == pytest.approx(80.0, abs=2.0)
    for phase in HARMONIC_PHASES_DEG:
        assert figures[f"phase_deviation_{phase}_deg"] == pytest.approx(deviation(phase), abs=0.01)
        assert figures[f"amplitude_ratio_{phase}_db"] == pytest.approx(ratio(phase), abs=0.001)


def test_follower_amplitude_is_the_smaller_output():
    figures = lo_phase.phase_figures(records(ratio=sinusoid(-1.0, 0.0, 0.0)))
    assert figures["lo_amplitude_v"] == pytest.approx(0.33 * 10 ** (-1 / 20), rel=1e-3)


def test_q_leading_i_reads_near_180():
    figures = lo_phase.phase_figures(records(deviation=sinusoid(180.0, 0.5, 0.0)))
    assert figures["phase_error_deg"] == pytest.approx(180.5, abs=0.05)


def test_records_must_differ_in_the_harmonic_phase_alone():
    same = records()
    same[120] = record(0)
    with pytest.raises(MeasurementError):
        lo_phase.phase_figures(same)
    weak = records()
    weak[240] = record(240, lo_peak=0.316)
    with pytest.raises(MeasurementError):
        lo_phase.phase_figures(weak)


def test_main_reads_three_records_and_fails_on_a_missing_or_unreadable_one(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_LO_PEAK", raising=False)
    runs = records(deviation=sinusoid(0.1, 0.2, 0.0))
    for phase in HARMONIC_PHASES_DEG[:-1]:
        write(tmp_path, phase, runs[phase])
    with pytest.raises(SystemExit) as missing:
        main_guard(lo_phase.main)
    assert missing.value.code == 1

    last = HARMONIC_PHASES_DEG[-1]
    write(tmp_path, last, runs[last])
    capsys.readouterr()
    lo_phase.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_error_deg"]) == pytest.approx(0.3, abs=0.01)

    lo_phase.record_path(tmp_path, last).write_text("0 1 0 2 0 3\n1e-9 x 1e-9 4 1e-9 5\n")
    with pytest.raises(SystemExit) as unreadable:
        main_guard(lo_phase.main)
    assert unreadable.value.code == 1
