import math
from pathlib import Path

import numpy as np
import pytest

from measure import calibrate, convert, dac, drift, npn_probes, powerdown, sequencer, wake
from measure.common import first_crossing
from measure.waveform import MeasurementError, mean, read_wrdata, tone

CASES = Path(__file__).parent / "cases"
VDDL = 1.2


def step(time, at, low=0.0, high=VDDL):
    return np.where(time >= at, high, low)


def record_of(time, **columns):
    return {"time": time, **columns}


# waveform

def test_tone_finds_amplitude_and_ignores_the_lo():
    time = np.arange(0, 400e-9, 2e-12)
    value = 0.1 * np.sin(2 * np.pi * 20e6 * time) + 0.5 * np.sin(2 * np.pi * 2.42e9 * time)
    amplitude, _ = tone(time, value, 20e6, 100e-9, 300e-9)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_tone_needs_a_coherent_window():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        tone(time, np.zeros_like(time), 20e6, 0, 33e-9)


def test_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0000001, 2.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert mean(time, value, 0.0, 2.0) == pytest.approx(1.0, rel=1e-3)


def test_crossing_direction():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    assert first_crossing(time, value, 0.5) == pytest.approx(1.5)
    assert first_crossing(time, value, 0.5, rising=False) == pytest.approx(4.5)
    assert first_crossing(time, value, 0.5, after=3) == pytest.approx(6.5)


def test_wrdata_missing_wrong_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat", ["a"])
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    assert read_wrdata(good, ["a", "b"])["b"][1] == 4
    with pytest.raises(MeasurementError):
        read_wrdata(good, ["a"])
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled.dat", ["a", "b"])


# convert

def convert_record(if_amplitude, rf_amplitude, ready_at=800e-9, ready_off=1140e-9):
    time = np.arange(0, 1200e-9, 2e-12)
    return record_of(
        time,
        vif=if_amplitude * np.sin(2 * np.pi * 20e6 * time),
        vrf=rf_amplitude * np.sin(2 * np.pi * 2.44e9 * time),
        ready=step(time, ready_at) - step(time, ready_off))


def test_conversion_gain_and_function():
    gain, functional = convert.conversion(convert_record(0.1, 0.02), wake.GAIN_WINDOW_START, VDDL)
    assert gain == pytest.approx(20 * math.log10(5), abs=0.01)
    assert functional == 1


def test_conversion_loss_or_no_ready_is_not_functional():
    gain, functional = convert.conversion(convert_record(0.01, 0.02), wake.GAIN_WINDOW_START, VDDL)
    assert gain == pytest.approx(-6.02, abs=0.01) and functional == 0
    _, functional = convert.conversion(convert_record(0.1, 0.02, ready_at=2e-6), wake.GAIN_WINDOW_START, VDDL)
    assert functional == 0


def test_ready_must_hold_through_the_window_only():
    _, functional = convert.conversion(convert_record(0.1, 0.02, ready_off=980e-9),
                                       wake.GAIN_WINDOW_START, VDDL)
    assert functional == 0
    _, functional = convert.conversion(convert_record(0.1, 0.02, ready_off=1030e-9),
                                       wake.GAIN_WINDOW_START, VDDL)
    assert functional == 1


def test_conversion_needs_an_rf_tone():
    with pytest.raises(MeasurementError, match="no RF tone"):
        convert.conversion(convert_record(0.1, 0.0), wake.GAIN_WINDOW_START, VDDL)


# wake

def wake_record(raw, trimmed):
    time = np.arange(0, 1300e-9, 5e-12)
    vif = np.where(time < 700e-9, raw, trimmed)
    return record_of(
        time, vif=vif, en=step(time, 61e-9), ready=step(time, 861e-9),
        strobe=step(time, 500e-9) - step(time, 520e-9), idda=np.full_like(time, -7.5e-3))


def test_wake_figures():
    figures = wake.wake_figures(wake_record(raw=-0.020, trimmed=0.0007), VDDL)
    assert figures["offset_raw_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.7, rel=1e-3)
    assert figures["t_ready_ns"] == pytest.approx(800.0, abs=0.1)
    assert figures["idda_ma"] == pytest.approx(7.5, rel=1e-3)


def write_wrdata(path, record, columns):
    time = record["time"]
    path.write_text("".join(
        " ".join(f"{time[row]:.9e} {record[name][row]:.9e}" for name in columns) + "\n"
        for row in range(len(time))))


def test_calibrate_reads_its_own_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDL", str(VDDL))
    with pytest.raises(MeasurementError):
        calibrate.main()
    record = wake_record(raw=-0.020, trimmed=-0.0012)
    record = {name: values[record["time"] < 1000e-9][::20] for name, values in record.items()}
    write_wrdata(tmp_path / "calibrate.dat", record, wake.CALIBRATE_COLUMNS)
    calibrate.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(1.2, rel=1e-3)
    assert float(printed["t_ready_ns"]) == pytest.approx(800.0, abs=0.5)


def vce_case(values):
    """Probe file and log for two devices, values[device][phase] as (volts, seconds)."""
    probes, log = [], []
    for device, phases in values.items():
        for phase, (volts, at) in phases.items():
            name = f"{phase}_vce_{device}"
            probes.append(f".meas tran {name} max v(vce_{device}) from=0n")
            log.append(f"{name:20s}=  {volts:e} at=  {at:e}")
    return "\n".join(log) + "\n", "\n".join(probes) + "\n"


def phase_values(peak_phase, peak):
    phases = {phase: (1.0 + 0.01 * index, 10e-9 + 200e-9 * index)
              for index, phase in enumerate(wake.PHASES)}
    phases[peak_phase] = peak
    return phases


@pytest.mark.parametrize("first,second", [("xdut_xq_a", "xdut_xq_b"), ("xdut_xq_b", "xdut_xq_a")])
def test_phase_vce_known_answer_in_both_orders(first, second):
    values = {first: phase_values("ramp", (1.2, 38e-9)),
              second: phase_values("burst", (1.4, 1050e-9))}
    values["xdut_xq_b"]["ramp"] = (1.3, 39e-9)
    log, probes = vce_case(values)
    figures, peak = wake.vce_figures(log, probes)
    assert figures["vce_ramp_v"] == pytest.approx(1.3)
    assert figures["vce_burst_v"] == pytest.approx(1.4)
    assert figures["vce_shutdown_v"] == pytest.approx(1.04)
    assert figures["vce_max_v"] == pytest.approx(1.4)
    assert set(figures) == {f"vce_{phase}_v" for phase in wake.PHASES} | {"vce_max_v"}
    assert peak == f"vce peak 1.4 V on {second} at 1050.00 ns, burst"
    assert " = " not in peak


def test_phase_vce_missing_or_garbled():
    values = {"xdut_xq_a": phase_values("ramp", (1.2, 38e-9))}
    log, probes = vce_case(values)
    with pytest.raises(MeasurementError, match="missing"):
        wake.vce_figures(log.replace("wake_vce", "other_vce"), probes)
    with pytest.raises(MeasurementError, match="unreadable"):
        wake.vce_figures(log.replace("1.200000e+00", "1..2"), probes)
    with pytest.raises(MeasurementError, match="unreadable"):
        wake.vce_figures(log.replace("at=  3.800000e-08", ""), probes)
    with pytest.raises(MeasurementError, match="no vce measure"):
        wake.vce_figures(log, "")
    short = "\n".join(line for line in probes.splitlines() if "shutdown" not in line)
    with pytest.raises(MeasurementError, match="phase shutdown"):
        wake.vce_figures(log, short)


# powerdown and dac

def test_powerdown_current_sums_both_supplies():
    time = np.arange(0, 900e-9, 10e-12)
    record = record_of(time, en=step(time, 61e-9) - step(time, 400e-9),
                       idda=np.full_like(time, -1.2e-6), iddl=np.full_like(time, -0.3e-6))
    assert powerdown.powerdown_current(record, VDDL) == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("zero,full,expected", [(0.030, -0.025, 25.0), (0.025, -0.030, 25.0)])
def test_dac_span_takes_the_smaller_half(zero, full, expected):
    time = np.arange(0, 701e-9, 1e-9)
    vif = np.select([time < 300e-9, time < 500e-9], [0.0, zero], full)
    assert dac.span(record_of(time, vif=vif)) == pytest.approx(expected, rel=1e-3)


# npn probes

def test_probe_walk_maps_ports_and_inner_nets():
    cells = npn_probes.parse_cells([(CASES / "two_level.spice").read_text()])
    found = list(npn_probes.probes(cells, "mixer", ["vdda", "0", "out"]))
    assert found == [("xdut.xleft.xq1", "vdda", "xdut.xleft.mid"),
                     ("xdut.xright.xq1", "out", "xdut.xright.mid")]


def test_probe_walk_fails_without_the_top():
    with pytest.raises(MeasurementError):
        list(npn_probes.probes({}, "mixer", []))


def test_probe_lines_measure_every_phase():
    cells = npn_probes.parse_cells([(CASES / "two_level.spice").read_text()])
    lines = npn_probes.meas_lines(cells, ["vdda", "0", "out"])
    measures = [line for line in lines if line.startswith(".meas")]
    assert len(measures) == 2 * len(wake.PHASES)
    assert ".meas tran ramp_vce_xdut_xleft_xq1 max v(vce_xdut_xleft_xq1) from=0n to=61n" in measures
    assert measures[len(wake.PHASES) - 1].endswith("from=1140n")
    assert "bvce_xdut_xright_xq1 vce_xdut_xright_xq1 0 v=v(out)-v(xdut.xright.mid)" in lines


def test_probe_lines_of_the_steps_record():
    cells = npn_probes.parse_cells([(CASES / "two_level.spice").read_text()])
    lines = npn_probes.meas_lines(cells, ["vdda", "0", "out"], wake.STEPS_PHASES)
    measures = [line for line in lines if line.startswith(".meas")]
    assert len(measures) == 2 * len(wake.STEPS_PHASES)
    assert ".meas tran wake_vce_xdut_xleft_xq1 max v(vce_xdut_xleft_xq1) from=61n to=460n" in measures
    assert not any("burst" in line for line in measures)


def test_steps_phases_reject_a_burst_measure():
    values = {"xdut_xq_a": {phase: (1.0, 1e-9) for phase in wake.PHASES}}
    log, probes = vce_case(values)
    with pytest.raises(MeasurementError, match="no phase search"):
        wake.vce_figures(log, probes, wake.STEPS_PHASES)


# drift

@pytest.mark.parametrize("cold,hot", [(0.004, -0.001), (-0.001, 0.004)])
def test_drift_takes_the_larger_end(cold, hot):
    text = f"code = 33\noffset_room = 0.001\noffset_cold = {cold}\noffset_hot = {hot}\n"
    assert drift.drift(drift.parse(text)) == pytest.approx(3.0, rel=1e-6)


def test_drift_missing_or_garbled():
    with pytest.raises(MeasurementError):
        drift.drift(drift.parse("offset_room = 0.001\noffset_cold = 0.002\n"))
    with pytest.raises(MeasurementError):
        drift.parse("offset_room = 0.0.1\n")


def test_drift_deck_sets_each_bit_from_the_code():
    text = drift.deck("header.spice", "cells.spice", 1.2)
    assert text.count("alter vt5 dc") == 2 and "floor($trial / 32) - 2 * floor($trial / 64)" in text


# sequencer reset test

def test_reset_log_figures():
    log = (CASES / "reset_test.log").read_text()
    log = log.replace("reset_errors = 0", "reset_errors = 3")
    figures = sequencer.parse(log)
    assert figures == {"unknowns": 0, "reset_errors": 3, "wake_errors": 0, "shutdown_errors": 0}


def test_reset_log_unfinished_missing_or_garbled():
    log = (CASES / "reset_test.log").read_text()
    with pytest.raises(MeasurementError, match="did not finish"):
        sequencer.parse(log.replace("reset test finished", "reset test stopped"))
    with pytest.raises(MeasurementError, match="printed no unknowns"):
        sequencer.parse(log.replace("unknowns = 0\n", ""))
    with pytest.raises(MeasurementError, match="unreadable"):
        sequencer.parse(log.replace("unknowns = 0", "unknowns = x"))
