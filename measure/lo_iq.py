"""Figures of the quadrature LO buffer's block bench, from its wrdata records."""

import math
import os

import numpy as np

from .common import LO_HZ, main_guard, report, run_folder
from .waveform import MeasurementError, mean, read_wrdata, tone, wrap_degrees

COLUMNS = ["source", "pins", "split", "lo_i", "lo_q", "supply", "stage_i", "stage_q"]
VCE_DEVICES = ["xqa_i_p", "xqa_i_n", "xqc_i_p", "xqc_i_n", "xqa_q_p", "xqa_q_n", "xqc_q_p", "xqc_q_n",
               "xq_ef_i_p", "xq_ef_i_n", "xq_ef_q_p", "xq_ef_q_n"]

# 25 LO periods after 10 ns of settling from the operating point
WINDOW_START = 10e-9
WINDOW_PERIODS = 25

# Q is built to lag I by a quarter period at the follower outputs.
BUILT_PHASE_DEG = -90.0

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def window():
    return WINDOW_START, WINDOW_START + WINDOW_PERIODS / LO_HZ


def phasor(record, name, harmonic=1):
    start, stop = window()
    amplitude, phase = tone(record["time"], record[name], harmonic * LO_HZ, start, stop)
    return amplitude * np.exp(1j * phase)


def harmonic_dbc(record, name):
    fundamental = abs(phasor(record, name))
    if fundamental <= 0:
        raise MeasurementError(f"no LO at {name}")
    return 20 * math.log10(abs(phasor(record, name, 3)) / fundamental)


def return_loss_db(record):
    """Differential return loss against 100 ohm from the source EMF and the pin voltage.

    With 50 ohm a side, the reflection coefficient is 2 V_pin / V_source - 1.
    """
    source = phasor(record, "source")
    if abs(source) <= 0:
        raise MeasurementError("the LO source is silent")
    reflection = abs(2 * phasor(record, "pins") / source - 1)
    if reflection <= 0:
        raise MeasurementError("the reflection is exactly zero, so the record is not a bench run")
    return -20 * math.log10(reflection)


def quadrature(record):
    lo_i = phasor(record, "lo_i")
    lo_q = phasor(record, "lo_q")
    if abs(lo_i) <= 0 or abs(lo_q) <= 0:
        raise MeasurementError("no LO at the quad bases")
    phase_deg = math.degrees(np.angle(lo_q / lo_i))
    return {
        "lo_i_amplitude_v": abs(lo_i),
        "lo_q_amplitude_v": abs(lo_q),
        "phase_error_deg": wrap_degrees(phase_deg - BUILT_PHASE_DEG),
        "amplitude_ratio_db": 20 * math.log10(abs(lo_q) / abs(lo_i)),
    }


def switching_phase_error_deg(record, thermal_voltage):
    """I/Q phase error of the current each quad steers, tanh(v / 2 V_T), rather than of its base voltage.

    The quad follows the zero crossings of a square-ish LO, not its fundamental, so harmonics
    that differ between the channels move this figure and the IF phase but not phase_error_deg.
    """
    start, stop = window()
    steered = {}
    for name in ("lo_i", "lo_q"):
        amplitude, phase = tone(record["time"], np.tanh(record[name] / (2 * thermal_voltage)), LO_HZ, start, stop)
        if amplitude <= 0:
            raise MeasurementError(f"the quad on {name} steers nothing")
        steered[name] = phase
    return wrap_degrees(math.degrees(steered["lo_q"] - steered["lo_i"]) - BUILT_PHASE_DEG)


def first_stage_input_v(record):
    """The smaller LO fundamental, differential peak, at the two first CML stages' inputs."""
    amplitudes = [abs(phasor(record, name)) for name in ("stage_i", "stage_q")]
    if min(amplitudes) <= 0:
        raise MeasurementError("no LO at a first CML stage")
    return min(amplitudes)


def duty_cycle_pct(time, value, start, stop):
    """Share of whole periods, from the first rising zero crossing in the window, that value spends above zero."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    above = v > 0
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if rising.size < 2 or falling.size < 1:
        raise MeasurementError("the LO at the quads does not cross zero twice")

    def crossing(index):
        return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    rises = crossing(rising)
    falls = crossing(falling)
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if falls.size != rising.size - 1:
        raise MeasurementError("the LO at the quads crosses zero more than twice a period")
    return 100.0 * float(np.sum(falls - rises[:-1])) / (last - first)


def worst_duty_cycle_pct(record):
    """Duty cycle of lobi or lobq, whichever lies further from 50 %."""
    start, stop = window()
    duties = [duty_cycle_pct(record["time"], record[name], start, stop) for name in ("lo_i", "lo_q")]
    return max(duties, key=lambda duty: abs(duty - 50.0))


def supply_current_ma(record):
    start, stop = window()
    return 1e3 * mean(record["time"], record["supply"], start, stop)


def thermal_voltage():
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_TEMP is not set to a number") from error
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def largest_vce(record):
    peaks = {name: float(np.max(record[name])) for name in VCE_DEVICES}
    device = max(peaks, key=peaks.get)
    return peaks[device], device


def main():
    folder = run_folder()
    record = read_wrdata(folder / "lo_iq.dat", COLUMNS)
    figures = {
        "return_loss_db": return_loss_db(record),
        "h3_pins_dbc": harmonic_dbc(record, "pins"),
        "h3_split_dbc": harmonic_dbc(record, "split"),
    }
    figures.update(quadrature(record))
    volts_per_vt = thermal_voltage()
    figures["switching_phase_error_deg"] = switching_phase_error_deg(record, volts_per_vt)
    figures["quad_drive_vt"] = min(figures["lo_i_amplitude_v"], figures["lo_q_amplitude_v"]) / volts_per_vt
    figures["first_stage_input_v"] = first_stage_input_v(record)
    figures["duty_cycle_pct"] = worst_duty_cycle_pct(record)
    figures["idda_ma"] = supply_current_ma(record)
    vce = read_wrdata(folder / "lo_iq_vce.dat", VCE_DEVICES)
    figures["vce_max_v"], device = largest_vce(vce)
    report(figures)
    print(f"largest Vce on {device}")


if __name__ == "__main__":
    main_guard(main)
