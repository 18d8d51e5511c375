import math

import numpy as np
import pytest

from measure import iq
from measure.waveform import MeasurementError

VDDL = 1.2
RF_AMPLITUDE = 0.01
IF_OMEGA = 2 * np.pi * 20e6


def step(time, at):
    return np.where(time >= at, VDDL, 0.0)


def core_record(gain_i_db=15.0, gain_q_db=15.0, error_deg=0.0, step_s=5e-12):
    time = np.arange(0, iq.CORE_WINDOW_START + iq.CORE_WINDOW + 2e-9, step_s)
    amplitude_i = RF_AMPLITUDE * 10 ** (gain_i_db / 20)
    amplitude_q = RF_AMPLITUDE * 10 ** (gain_q_db / 20)
    start = 0.4
    return {
        "time": time,
        "vifi": amplitude_i * np.sin(IF_OMEGA * time + start)
        + 0.05 * np.sin(2 * np.pi * 2.42e9 * time),
        "vifq": amplitude_q * np.sin(IF_OMEGA * time + start + math.radians(90.0 + error_deg))
        + 0.05 * np.cos(2 * np.pi * 2.42e9 * time),
        "vrf": RF_AMPLITUDE * np.sin(2 * np.pi * 2.44e9 * time),
    }


def core_figures(**arguments):
    return iq.quadrature(core_record(**arguments), iq.CORE_WINDOW_START, iq.CORE_WINDOW)


# core

def test_gain_of_each_channel():
    figures = core_figures(gain_i_db=15.0, gain_q_db=12.0)
    assert figures["gain_i_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("gain_i_db, gain_q_db", [(15.0, 14.7), (14.7, 15.0)])
def test_smaller_gain_and_imbalance_in_both_orders(gain_i_db, gain_q_db):
    figures = core_figures(gain_i_db=gain_i_db, gain_q_db=gain_q_db)
    assert figures["gain_db"] == pytest.approx(14.7, abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("error_deg", [3.0, -3.0])
def test_phase_error_either_side_of_quadrature(error_deg):
    assert core_figures(error_deg=error_deg)["phase_error_deg"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("error_deg", [3.0, -3.0])
def test_signed_phase_error_keeps_the_side(error_deg):
    assert core_figures(error_deg=error_deg)["phase_error_signed_deg"] == pytest.approx(error_deg, abs=0.02)


def test_exact_quadrature_reads_zero():
    assert core_figures()["phase_error_deg"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("error_deg", [-183.0, 183.0])
def test_swapped_or_inverted_channel_reads_near_180(error_deg):
    # 93 degrees of lag is a swap of 93 degrees of lead, and 273 of lead is one channel inverted
    assert core_figures(error_deg=error_deg)["phase_error_deg"] == pytest.approx(177.0, abs=0.02)


def test_core_needs_both_channels_and_a_tone():
    record = core_record()
    del record["vifq"]
    with pytest.raises(MeasurementError):
        iq.quadrature(record, iq.CORE_WINDOW_START, iq.CORE_WINDOW)
    record = core_record()
    record["vifi"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        iq.quadrature(record, iq.CORE_WINDOW_START, iq.CORE_WINDOW)
    with pytest.raises(MeasurementError):
        iq.quadrature(core_record(), iq.CORE_WINDOW_START, 2 * iq.CORE_WINDOW)


def write_wrdata(path, record, columns):
    table = np.column_stack([array for name in columns for array in (record["time"], record[name])])
    np.savetxt(path, table, fmt="%.9e")


def test_core_main_reads_its_record(tmp_path, capsys):
    with pytest.raises(MeasurementError):
        iq.core_main(tmp_path)
    write_wrdata(tmp_path / "iq_core.dat", core_record(gain_q_db=14.0, step_s=10e-12), iq.CORE_COLUMNS)
    iq.core_main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(14.0, abs=0.02)
    assert float(printed["imbalance_db"]) == pytest.approx(1.0, abs=0.02)
    (tmp_path / "iq_core.dat").write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(MeasurementError):
        iq.core_main(tmp_path)


# wake

def wake_record(offset_i, offset_q, tone_q=True):
    time = np.arange(0, 1150e-9, 5e-12)
    tone = np.where(time >= 885e-9, np.sin(IF_OMEGA * time), 0.0)
    # a quarter IF period early; without tone_q it is small beside a 10 MHz spur
    quadrature = (0.04 if tone_q else 0.001) * np.sin(IF_OMEGA * (time + 12.5e-9))
    spur = 0.0 if tone_q else 0.04 * np.sin(IF_OMEGA / 2 * time)
    return {
        "time": time,
        "vifi": offset_i + 0.05 * tone,
        "vifq": offset_q + np.where(time >= 885e-9, quadrature + spur, 0.0),
        "vrf": np.where(time >= 885e-9, 0.01 * np.sin(2 * np.pi * 2.44e9 * time), 0.0),
        "en": step(time, 61e-9),
        "ready": step(time, 811e-9),
        "strobe": step(time, 450e-9) - step(time, 470e-9),
        "idda": np.full_like(time, -13.2e-3),
    }


@pytest.mark.parametrize("offset_i, offset_q", [(0.002, -0.005), (-0.005, 0.002)])
def test_pair_wake_takes_the_larger_offset_in_both_orders(offset_i, offset_q):
    figures = iq.pair_wake_figures(wake_record(offset_i, offset_q), VDDL)
    assert figures["offset_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["offset_i_mv"] == pytest.approx(abs(offset_i) * 1e3, rel=1e-3)
    assert figures["offset_q_mv"] == pytest.approx(abs(offset_q) * 1e3, rel=1e-3)


def test_pair_wake_timing_current_gain_and_phase():
    figures = iq.pair_wake_figures(wake_record(0.001, 0.001), VDDL)
    assert figures["t_ready_ns"] == pytest.approx(750.0, abs=0.1)
    assert figures["idda_ma"] == pytest.approx(13.2, rel=1e-3)
    assert figures["functional"] == 1
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.05)


def test_pair_wake_is_not_functional_without_a_clean_q_tone():
    assert iq.pair_wake_figures(wake_record(0.001, 0.001, tone_q=False), VDDL)["functional"] == 0


def test_main_needs_a_known_bench(monkeypatch):
    monkeypatch.setattr("sys.argv", ["iq", "convert"])
    with pytest.raises(MeasurementError):
        iq.main()


def test_wake_main_needs_its_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    with pytest.raises(MeasurementError):
        iq.wake_main(tmp_path)
