import math

import numpy as np
import pytest

from measure import iq
from measure.waveform import MeasurementError

VDDL = 1.2
RF_AMPLITUDE = 0.01
IF_OMEGA = 2 * np.pi * 20e6
LO_OMEGA = 2 * np.pi * 2.42e9
LO_PEAK = 0.447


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


def phase_record(harmonic_deg, gain_i_db=15.0, gain_q_db=15.0, error_deg=0.0, lo_peak=LO_PEAK):
    """A core record with the LO EMF of lo_iq_drive.inc, its third harmonic at harmonic_deg."""
    record = core_record(gain_i_db, gain_q_db, error_deg)
    time = record["time"]
    record["vlo"] = 2 * lo_peak * (np.sin(LO_OMEGA * time)
                                   + 0.03162 * np.sin(3 * LO_OMEGA * time + math.radians(harmonic_deg)))
    return record


def sinusoid(constant, amplitude, crest_deg):
    return lambda phase: constant + amplitude * math.cos(math.radians(phase - crest_deg))


def phase_records(gain_difference, deviation, **arguments):
    """One record a harmonic phase, the signed gain difference and phase deviation given as functions of it."""
    return {phase: phase_record(phase, gain_i_db=15.0 + gain_difference(phase), error_deg=deviation(phase), **arguments)
            for phase in iq.HARMONIC_PHASES_DEG}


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


def test_signed_gain_difference_and_phase_deviation():
    figures = core_figures(gain_i_db=14.8, gain_q_db=15.0, error_deg=-2.0)
    assert figures["gain_difference_db"] == pytest.approx(-0.2, abs=0.005)
    assert figures["phase_deviation_deg"] == pytest.approx(-2.0, abs=0.02)


# worst over the LO harmonic's phase

@pytest.mark.parametrize("constant, crest_deg, worst_deg", [(0.2, 70.0, 70.0), (-0.2, 70.0, 250.0), (0.1, -100.0, 260.0)])
def test_worst_over_phase_from_three_phases(constant, crest_deg, worst_deg):
    curve = sinusoid(constant, 0.5, crest_deg)
    worst, phase = iq.worst_over_phase({phase: curve(phase) for phase in (0, 120, 240)})
    assert worst == pytest.approx(abs(constant) + 0.5, abs=1e-12)
    assert phase == pytest.approx(worst_deg, abs=1e-9)


def test_worst_over_phase_meets_a_fine_sweep():
    curve = sinusoid(-0.13, 0.31, 212.0)
    sweep = max(abs(curve(phase)) for phase in np.arange(0.0, 360.0, 0.01))
    assert iq.worst_over_phase({phase: curve(phase) for phase in (0, 120, 240)})[0] == pytest.approx(sweep, abs=1e-8)


def test_worst_over_phase_of_a_constant_is_its_magnitude():
    assert iq.worst_over_phase({0: -0.3, 120: -0.3, 240: -0.3})[0] == pytest.approx(0.3)


def test_worst_over_phase_with_four_phases_ignores_the_second_harmonic():
    curve = sinusoid(0.2, 0.4, 30.0)
    values = {phase: curve(phase) + 0.05 * math.cos(math.radians(2 * phase)) for phase in (0, 90, 180, 270)}
    assert iq.worst_over_phase(values)[0] == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("phases", [(0, 120), (0, 90, 240), (0, 120, 120)])
def test_worst_over_phase_needs_three_equally_spaced_phases(phases):
    with pytest.raises(MeasurementError):
        iq.worst_over_phase({phase: 0.1 for phase in phases})


def test_phases_figures_take_the_worst_of_the_fitted_sinusoids():
    gain_difference = sinusoid(0.02, 0.05, 100.0)
    deviation = sinusoid(-0.3, 0.4, 200.0)
    figures = iq.phases_figures(phase_records(gain_difference, deviation))
    assert figures["imbalance_db"] == pytest.approx(0.07, abs=0.002)
    assert figures["imbalance_worst_phase_deg"] == pytest.approx(100.0, abs=3.0)
    assert figures["phase_error_deg"] == pytest.approx(0.7, abs=0.02)
    assert figures["phase_error_worst_phase_deg"] == pytest.approx(20.0, abs=3.0)
    for phase in iq.HARMONIC_PHASES_DEG:
        assert figures[f"gain_difference_{phase}_db"] == pytest.approx(gain_difference(phase), abs=0.002)
        assert figures[f"phase_deviation_{phase}_deg"] == pytest.approx(deviation(phase), abs=0.02)
    assert figures["lo_peak_v"] == pytest.approx(LO_PEAK, rel=1e-3)
    assert figures["lo_harmonic_dbc"] == pytest.approx(-30.0, abs=0.05)


def test_phases_figures_of_a_channel_near_180_degrees_out():
    deviation = sinusoid(180.0, 0.5, 90.0)
    figures = iq.phases_figures(phase_records(sinusoid(0.0, 0.0, 0.0), deviation))
    assert figures["phase_error_deg"] == pytest.approx(180.5, abs=0.05)


def test_phases_figures_check_the_lo_level_they_were_given():
    flat = sinusoid(0.0, 0.0, 0.0)
    weak = phase_records(flat, flat, lo_peak=0.316)
    assert iq.phases_figures(weak, lo_peak=0.316)["lo_peak_v"] == pytest.approx(0.316, rel=1e-3)
    with pytest.raises(MeasurementError):
        iq.phases_figures(weak, lo_peak=LO_PEAK)


def test_phases_figures_need_records_that_differ_in_the_harmonic_phase_alone():
    flat = sinusoid(0.0, 0.0, 0.0)
    records = phase_records(flat, flat)
    records[120] = phase_record(0)
    with pytest.raises(MeasurementError):
        iq.phases_figures(records)
    records = phase_records(flat, flat)
    records[240] = phase_record(240, lo_peak=0.316)
    with pytest.raises(MeasurementError):
        iq.phases_figures(records)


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


def test_phases_main_reads_its_three_records(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_PEAK", raising=False)
    deviation = sinusoid(0.1, 0.2, 0.0)
    records = phase_records(sinusoid(0.0, 0.0, 0.0), deviation)
    for phase in iq.HARMONIC_PHASES_DEG[:-1]:
        write_wrdata(tmp_path / f"iq_phases_{phase}.dat", records[phase], iq.PHASE_COLUMNS)
    with pytest.raises(MeasurementError):
        iq.phases_main(tmp_path)
    last = iq.HARMONIC_PHASES_DEG[-1]
    write_wrdata(tmp_path / f"iq_phases_{last}.dat", records[last], iq.PHASE_COLUMNS)
    iq.phases_main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_error_deg"]) == pytest.approx(0.3, abs=0.02)
    assert float(printed["phase_deviation_0_deg"]) == pytest.approx(0.3, abs=0.02)
    monkeypatch.setenv("SIGNOFF_LO_PEAK", "0.316")
    with pytest.raises(MeasurementError):
        iq.phases_main(tmp_path)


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
