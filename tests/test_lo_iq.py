import math

import numpy as np
import pytest

from measure import lo_iq
from measure.waveform import MeasurementError

LO = 2.42e9


def write_records(folder, lo_i=0.3, lo_q=0.3, q_phase_deg=-90.0, split_h3=0.01, reflection=0.1,
                  supply=4.5e-3, vce_peaks=None, stop=21e-9, stage_i=0.09, stage_q=0.09,
                  offset_i=0.0, offset_q=0.0, lo_h3=0.05):
    time = np.arange(0, stop + 1e-13, 2e-12)
    angle = 2 * np.pi * LO * time
    source = 0.894 * np.sin(angle)
    # pin voltage for a real reflection coefficient: V_pin = V_source (1 + gamma) / 2
    pins = 0.5 * (1 + reflection) * source + 0.005 * np.sin(3 * angle)
    split = 0.2 * np.sin(angle) + 0.2 * split_h3 * np.sin(3 * angle + 0.7)
    lobi = lo_i * np.sin(angle) + lo_h3 * np.sin(3 * angle) + offset_i
    lobq = lo_q * np.sin(angle + math.radians(q_phase_deg)) + lo_h3 * np.sin(3 * angle + 1.0) + offset_q
    current = supply + 1e-4 * np.sin(angle)
    first_i = stage_i * np.sin(angle + 0.3)
    first_q = stage_q * np.sin(angle + 0.3 + math.radians(q_phase_deg))
    columns = (source, pins, split, lobi, lobq, current, first_i, first_q)
    np.savetxt(folder / "lo_iq.dat", np.column_stack([x for column in columns for x in (time, column)]))
    peaks = vce_peaks or {}
    vce = [peaks.get(name, 1.0) - 0.1 * (1 + np.sin(angle)) for name in lo_iq.VCE_DEVICES]
    np.savetxt(folder / "lo_iq_vce.dat", np.column_stack([x for column in vce for x in (time, column)]))


def run(folder, monkeypatch, capsys, temperature="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    lo_iq.main()
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if "=" in line)}


def test_built_quadrature_reads_zero_error(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["lo_i_amplitude_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["amplitude_ratio_db"] == pytest.approx(0.0, abs=0.01)


def test_phase_error_is_signed(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, q_phase_deg=-88.5)
    assert run(tmp_path, monkeypatch, capsys)["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    write_records(tmp_path, q_phase_deg=-91.5)
    assert run(tmp_path, monkeypatch, capsys)["phase_error_deg"] == pytest.approx(-1.5, abs=0.01)


def test_swapped_or_inverted_q_reads_near_180(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, q_phase_deg=90.0)
    assert abs(run(tmp_path, monkeypatch, capsys)["phase_error_deg"]) == pytest.approx(180.0, abs=0.01)


def test_switching_phase_follows_zero_crossings(tmp_path, monkeypatch, capsys):
    # A cosine third harmonic at a tenth moves the zero crossings 0.0958 rad earlier but not the fundamental.
    time = np.arange(0, 21e-9, 1e-13)
    angle = 2 * np.pi * LO * time
    shifted = angle - np.pi / 2
    record = {"time": time, "lo_i": 3.0 * np.sin(angle),
              "lo_q": 3.0 * (np.sin(shifted) + 0.1 * np.cos(3 * shifted))}
    volts_per_vt = 8.617333e-5 * 300.15
    assert lo_iq.quadrature(record)["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert lo_iq.switching_phase_error_deg(record, volts_per_vt) == pytest.approx(5.49, abs=0.15)
    record["lo_i"], record["lo_q"] = record["lo_q"], record["lo_i"]
    assert lo_iq.switching_phase_error_deg(record, volts_per_vt) == pytest.approx(174.5, abs=0.15)


def test_amplitude_ratio_is_q_over_i(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, lo_i=0.3, lo_q=0.15)
    assert run(tmp_path, monkeypatch, capsys)["amplitude_ratio_db"] == pytest.approx(-6.02, abs=0.01)
    write_records(tmp_path, lo_i=0.15, lo_q=0.3)
    assert run(tmp_path, monkeypatch, capsys)["amplitude_ratio_db"] == pytest.approx(6.02, abs=0.01)


def test_return_loss_harmonic_and_current(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, reflection=0.1, split_h3=0.01, supply=4.5e-3)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["return_loss_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["h3_split_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["idda_ma"] == pytest.approx(4.5, abs=0.001)
    write_records(tmp_path, reflection=-0.5)
    assert run(tmp_path, monkeypatch, capsys)["return_loss_db"] == pytest.approx(6.02, abs=0.01)


def test_quad_drive_takes_the_weaker_channel_and_the_temperature(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, lo_i=0.3, lo_q=0.2)
    cold = run(tmp_path, monkeypatch, capsys, temperature="-40")["quad_drive_vt"]
    assert cold == pytest.approx(0.2 / (8.617333e-5 * 233.15), rel=1e-3)
    write_records(tmp_path, lo_i=0.2, lo_q=0.3)
    hot = run(tmp_path, monkeypatch, capsys, temperature="85")["quad_drive_vt"]
    assert hot == pytest.approx(0.2 / (8.617333e-5 * 358.15), rel=1e-3)


def test_first_stage_input_takes_the_weaker_channel(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, stage_i=0.09, stage_q=0.07)
    assert run(tmp_path, monkeypatch, capsys)["first_stage_input_v"] == pytest.approx(0.07, rel=1e-3)
    write_records(tmp_path, stage_i=0.06, stage_q=0.08)
    assert run(tmp_path, monkeypatch, capsys)["first_stage_input_v"] == pytest.approx(0.06, rel=1e-3)


def test_silent_first_stage_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, stage_q=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError):
        lo_iq.main()


def test_duty_cycle_of_a_symmetric_lo_is_half(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    assert run(tmp_path, monkeypatch, capsys)["duty_cycle_pct"] == pytest.approx(50.0, abs=0.02)


def test_duty_cycle_takes_the_channel_further_from_half(tmp_path, monkeypatch, capsys):
    # A sine of 0.3 V on a 30 mV offset spends asin(0.1) / pi longer than half a period above zero.
    high = 50.0 + 100.0 * math.asin(0.1) / math.pi
    write_records(tmp_path, offset_q=0.03, offset_i=-0.01, lo_h3=0.0)
    duty = run(tmp_path, monkeypatch, capsys)["duty_cycle_pct"]
    assert duty == pytest.approx(high, abs=0.15)
    write_records(tmp_path, offset_i=-0.03, offset_q=0.01, lo_h3=0.0)
    assert run(tmp_path, monkeypatch, capsys)["duty_cycle_pct"] == pytest.approx(100.0 - high, abs=0.15)


def test_duty_cycle_of_an_lo_that_never_crosses_fails():
    time = np.arange(0, 21e-9, 2e-12)
    record = {"time": time, "lo_i": 0.3 + 0.1 * np.sin(2 * np.pi * LO * time),
              "lo_q": 0.3 * np.sin(2 * np.pi * LO * time)}
    with pytest.raises(MeasurementError):
        lo_iq.worst_duty_cycle_pct(record)


def test_largest_vce_in_either_order(tmp_path, monkeypatch, capsys):
    write_records(tmp_path, vce_peaks={"xqa_i_p": 1.3, "xq_ef_q_n": 1.1})
    assert run(tmp_path, monkeypatch, capsys)["vce_max_v"] == pytest.approx(1.3, abs=1e-6)
    write_records(tmp_path, vce_peaks={"xqa_i_p": 1.1, "xq_ef_q_n": 1.3})
    assert run(tmp_path, monkeypatch, capsys)["vce_max_v"] == pytest.approx(1.3, abs=1e-6)


def test_missing_short_or_garbled_records_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError):
        lo_iq.main()
    write_records(tmp_path, stop=15e-9)
    with pytest.raises(MeasurementError):
        lo_iq.main()
    write_records(tmp_path)
    (tmp_path / "lo_iq.dat").write_text("0 1 2\n3 4\n")
    with pytest.raises(MeasurementError):
        lo_iq.main()
    write_records(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasurementError):
        lo_iq.main()
