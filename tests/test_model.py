import math
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def degenerated_pair(v_diff, i_tail, r_emitter, v_junction):
    """I_d of V_d for the degenerated pair, by Newton on the junction voltage."""
    junction = np.array(v_diff, float)
    for _ in range(80):
        current = i_tail * np.tanh(junction / (2 * v_junction))
        error = junction + r_emitter * current - v_diff
        slope = 1 + r_emitter * i_tail / (2 * v_junction) / np.cosh(junction / (2 * v_junction)) ** 2
        junction -= error / slope
    return i_tail * np.tanh(junction / (2 * v_junction))


# parsing

def test_spice_numbers():
    assert model.spice_number("2.0572e-16") == pytest.approx(2.0572e-16)
    assert model.spice_number("15f") == pytest.approx(15e-15)
    assert model.spice_number("3.7pF") == pytest.approx(3.7e-12)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        model.spice_number("fifteen")


def test_printed_results_real_and_complex():
    text = "if_level = 2.209\ntransfer = 9.297469e-01,2.429664e-01\nnoise line\n"
    found = model.parse_results(text, ["if_level", "transfer"])
    assert found["if_level"] == pytest.approx(2.209)
    assert found["transfer"] == pytest.approx(complex(0.9297469, 0.2429664))


def test_printed_results_missing_or_garbled_fail():
    with pytest.raises(MeasurementError):
        model.parse_results("if_level = 2.2\n", ["if_level", "zin"])
    with pytest.raises(MeasurementError):
        model.parse_results("zin = 1.3e+02,nan-ish\n", ["zin"])


def test_quad_emitter_capacitance_of_a_netlist():
    text = (CASES / "model_quad_emitter.spice").read_text()
    # 4 fF to ground, 1 fF to if_p, and 0.5 fF to col_n counted twice
    assert model.net_capacitance(text, "gilbert_core", "col_p", "col_n") == pytest.approx(6e-15)
    assert model.net_capacitance(text, "gilbert_core", "col_n", "col_p") == pytest.approx(3e-15)


def test_quad_emitter_net_missing_or_value_garbled_fails():
    text = (CASES / "model_quad_emitter.spice").read_text()
    with pytest.raises(MeasurementError):
        model.net_capacitance(text, "gilbert_core", "col_x", "col_p")
    with pytest.raises(MeasurementError):
        model.net_capacitance(text.replace("4f", "four"), "gilbert_core", "col_p", "col_n")
    # the same nets outside the core are not counted
    assert model.net_capacitance(text, "other", "col_p", "col_n") == pytest.approx(1e-12)


def test_npn_instances_of_the_core():
    text = (CASES / "model_quad_emitter.spice").read_text()
    assert model.npn_instances(text, "gilbert_core") == ["xq_sw1", "xq_rf_p"]
    with pytest.raises(MeasurementError):
        model.npn_instances(text, "other")


# block figures

def test_input_network_of_known_elements():
    frequency = 2.44e9
    omega = 2 * math.pi * frequency
    series = 0.5 + 1 / (1j * omega * 3.7e-12)
    shunt = 1 / (1 / 66.0 + 1j * omega * 40e-15)
    z_in = 2 * (series + shunt)
    transfer = shunt / (series + shunt)
    network = model.input_network(z_in, transfer, frequency)
    assert network["r_series"] == pytest.approx(0.5, rel=1e-6)
    assert network["c_couple"] == pytest.approx(3.7e-12, rel=1e-6)
    assert network["r_term"] == pytest.approx(66.0, rel=1e-6)
    assert network["c_term"] == pytest.approx(40e-15, rel=1e-6)


def test_input_network_that_is_no_coupling_capacitor_fails():
    with pytest.raises(MeasurementError):
        model.input_network(complex(130, 40), complex(0.5, 0), 2.44e9)
    with pytest.raises(MeasurementError):
        model.input_network(complex(-130, -40), complex(0.9, 0.2), 2.44e9)


def test_pair_fit_recovers_the_curve():
    v_diff = np.linspace(-1.0, 1.0, 801)
    i_diff = degenerated_pair(v_diff, 4e-3, 36.0, 0.028)
    pair = model.pair_fit(v_diff, i_diff)
    assert pair["i_tail"] == pytest.approx(4e-3, rel=1e-3)
    assert pair["r_emitter"] == pytest.approx(36.0, rel=0.01)
    assert pair["v_junction"] == pytest.approx(0.028, rel=0.01)
    assert pair["gm"] == pytest.approx(1 / (2 * 0.028 / 4e-3 + 36.0), rel=1e-3)


def test_pair_fit_of_a_weak_degeneration():
    v_diff = np.linspace(-1.0, 1.0, 801)
    pair = model.pair_fit(v_diff, degenerated_pair(v_diff, 4e-3, 15.0, 0.028))
    assert pair["r_emitter"] == pytest.approx(15.0, rel=0.01)


def test_pair_fit_of_a_straight_line_fails():
    v_diff = np.linspace(-1.0, 1.0, 801)
    with pytest.raises(MeasurementError):
        model.pair_fit(v_diff, 0.02 * v_diff)
    with pytest.raises(MeasurementError):
        model.pair_fit(v_diff[:5], v_diff[:5])


def test_clamp_fit_recovers_the_diodes():
    thermal = 0.025852
    junction = np.linspace(-1.0, 1.0, 401)
    current = 2e-16 * (np.exp(junction / (1.02 * thermal)) - np.exp(-junction / (1.02 * thermal)))
    voltage = junction + 1.3 * current
    clamp = model.clamp_fit(voltage, current, thermal)
    assert clamp["clamp_is"] == pytest.approx(2e-16, rel=0.02)
    assert clamp["clamp_n"] == pytest.approx(1.02, rel=1e-3)
    assert clamp["clamp_rs"] == pytest.approx(1.3, rel=0.02)


def test_clamp_fit_of_a_resistor_fails():
    voltage = np.linspace(-1.0, 1.0, 401)
    with pytest.raises(MeasurementError):
        model.clamp_fit(voltage, voltage / 1e3, 0.025852)


def test_if_load_of_a_parallel_rc():
    frequency = 20e6
    side = 1 / (1 / 550.0 + 1j * 2 * math.pi * frequency * 35e-15)
    load = model.if_load(2 * side, frequency)
    assert load["r_out"] == pytest.approx(550.0, rel=1e-9)
    assert load["c_out"] == pytest.approx(35e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.if_load(complex(-10, 0), frequency)


def test_zero_crossing_either_direction():
    x = np.linspace(-10e-3, 10e-3, 201)
    assert model.zero_crossing(x, 3 * (x - 1.5e-3)) == pytest.approx(1.5e-3)
    assert model.zero_crossing(x, -3 * (x + 2e-3)) == pytest.approx(-2e-3)
    with pytest.raises(MeasurementError):
        model.zero_crossing(x, x + 1)


# figures

def test_source_emf_of_available_power():
    # -30 dBm available from 100 ohm is 14.14 mV a side, as in the core bench
    assert model.emf_of(-30.0) / 2 == pytest.approx(14.142e-3, rel=1e-4)
    assert model.emf_of(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-9)


def test_intercept_of_ideal_lines():
    # fundamental 10 dB over the input, IM3 at 3 dB a dB meeting it at +4 dBm
    levels = (-35.0, -25.0)
    fundamental = [level + 10 for level in levels]
    im3 = [14 + 3 * (level - 4) for level in levels]
    iip3, slope = model.intercept(levels, fundamental, im3)
    assert iip3 == pytest.approx(4.0)
    assert slope == pytest.approx(3.0)


def test_intercept_uses_the_measured_slopes():
    levels = (-35.0, -25.0)
    fundamental = [-20.0, -10.1]
    im3 = [-98.0, -67.5]
    iip3, slope = model.intercept(levels, fundamental, im3)
    assert slope == pytest.approx(3.05)
    assert iip3 == pytest.approx(-35 + 78 / (3.05 - 0.99))


def test_intercept_refuses_a_bent_slope_or_close_levels():
    with pytest.raises(MeasurementError):
        model.intercept((-30.0, -20.0), [-20.0, -10.0], [-90.0, -55.0])
    with pytest.raises(MeasurementError):
        model.intercept((-30.0, -20.0), [-20.0, -10.0], [-90.0, -65.0])
    with pytest.raises(MeasurementError):
        model.intercept((-30.0, -27.0), [-20.0, -17.0], [-90.0, -81.0])


def test_compression_point_by_interpolation():
    levels = np.arange(-20.0, 1.0, 2.0)
    gains = np.where(levels < -10, 15.0, 15.0 - 0.25 * (levels + 10))
    assert model.compression_point(levels, gains) == pytest.approx(-6.0)


def test_compression_never_reached_fails():
    with pytest.raises(MeasurementError):
        model.compression_point([-20.0, -10.0, 0.0], [15.0, 14.8, 14.5])


def test_gain_error_either_order():
    assert model.gain_error(15.4, 15.3) == pytest.approx(0.1)
    assert model.gain_error(15.3, 15.4) == pytest.approx(0.1)
    assert model.gain_error(14.0, 15.0) == pytest.approx(1.0)


def test_conversion_gain_and_two_tone_levels():
    time = np.arange(0, 120e-9, 2e-12)
    record = {"time": time,
              "vif": 0.2 * np.sin(2 * np.pi * 20e6 * time) + 0.1 * np.sin(2 * np.pi * 2.42e9 * time),
              "vrf": 0.04 * np.sin(2 * np.pi * 2.44e9 * time)}
    assert model.conversion_gain(record, (50e-9, 100e-9)) == pytest.approx(20 * math.log10(5), abs=0.01)

    time = np.arange(0, 1.03e-6, 5e-12)
    vif = (0.3 * np.sin(2 * np.pi * 20e6 * time) + 0.3 * np.sin(2 * np.pi * 21e6 * time)
           + 3e-4 * np.sin(2 * np.pi * 19e6 * time) + 1e-4 * np.sin(2 * np.pi * 22e6 * time))
    fundamental, product = model.two_tone_levels({"time": time, "vif": vif}, (20e-9, 1020e-9))
    assert fundamental == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert product == pytest.approx(20 * math.log10(3e-4), abs=0.05)


def test_two_tone_record_without_products_fails():
    time = np.arange(0, 1.03e-6, 5e-12)
    with pytest.raises(MeasurementError):
        model.two_tone_levels({"time": time, "vif": 0.3 * np.sin(2 * np.pi * 20e6 * time)}, (20e-9, 1020e-9))


def test_wrdata_columns(tmp_path):
    path = tmp_path / "pair.dat"
    np.savetxt(path, np.column_stack([[0, 1, 2], [1.0, 2.0, 3.0], [0, 1, 2], [4.0, 5.0, 6.0]]))
    scale, first, second = model.read_columns(path, 2)
    assert list(second) == [4.0, 5.0, 6.0]
    with pytest.raises(MeasurementError):
        model.read_columns(path, 1)
    with pytest.raises(MeasurementError):
        model.read_columns(CASES / "garbled.dat", 1)


def test_run_failure_reads_errors_not_node_names():
    assert model.run_failure("mirror_gate   2.26\nmirror_cascode 1.55\n", 0) is None
    assert model.run_failure("Error: no such vector v(x)\n", 0) == "Error"
    assert model.run_failure("doAnalyses: TRAN:  Timestep too small\n", 0) == "too small"
    assert model.run_failure("", 1) == "exit 1"
