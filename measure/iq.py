"""Gain, imbalance, phase error and wake figures of the quadrature pair's benches."""

import math
import sys
from pathlib import Path

from .common import IF_HZ, main_guard, report, run_folder, supply
from .convert import WINDOW, conversion, conversion_gain
from .wake import GAIN_WINDOW_START, PHASES, run_vce, wake_figures
from .waveform import MeasurementError, read_wrdata, tone

CORE_COLUMNS = ["vifi", "vifq", "vrf"]
WAKE_COLUMNS = ["vifi", "vifq", "vrf", "en", "ready", "strobe", "idda"]
PROBES = Path("benches/vce_probes_iq.inc")

# Coherent for 20 MHz, 2.42 GHz and 2.44 GHz. The core deck starts from its operating
# point, and from 20 ns on each figure reads within 0.001 dB and 0.001 degree of a 50 to
# 150 ns window at every corner.
CORE_WINDOW_START = 20e-9
CORE_WINDOW = 50e-9

# The LO buffer's Q outputs lag its I outputs by 90 degrees. With the RF above the LO,
# each IF keeps the RF phase minus its LO phase, so the Q channel's IF leads I's by 90.
QUADRATURE_DEG = 90.0


def channel(record, name):
    """The record with one channel's IF as vif, the form measure.convert reads."""
    if name not in record:
        raise MeasurementError(f"no column {name}")
    return {**record, "vif": record[name]}


def quadrature(record, start, window):
    """Gain of each channel, their imbalance, and the IF phase's distance from quadrature."""
    time = record["time"]
    stop = start + window
    gains, phases = {}, {}
    for name in ("i", "q"):
        gains[name], amplitude = conversion_gain(channel(record, f"vif{name}"), start, window)
        if amplitude <= 0:
            raise MeasurementError(f"no IF tone in the {name.upper()} channel")
        phases[name] = tone(time, record[f"vif{name}"], IF_HZ, start, stop)[1]

    # wrapped into -180..180, so a swap or an inverted channel reads near 180;
    # positive when Q leads I by more than 90
    deviation = math.degrees(phases["q"] - phases["i"]) - QUADRATURE_DEG
    deviation = (deviation + 180.0) % 360.0 - 180.0
    return {
        "gain_db": min(gains.values()),
        "gain_i_db": gains["i"],
        "gain_q_db": gains["q"],
        "imbalance_db": abs(gains["i"] - gains["q"]),
        "phase_error_deg": abs(deviation),
        "phase_error_signed_deg": deviation,
    }


def pair_wake_figures(record, vddl):
    """Offsets, timing, current, function and conversion of the whole pair."""
    figures = {}
    offsets = {}
    for name in ("i", "q"):
        single = wake_figures(channel(record, f"vif{name}"), vddl)
        offsets[name] = single["offset_mv"]
        figures[f"offset_{name}_mv"] = single["offset_mv"]
        figures[f"offset_raw_{name}_mv"] = single["offset_raw_mv"]
    figures["offset_mv"] = max(offsets.values())
    figures["t_ready_ns"] = single["t_ready_ns"]
    figures["idda_ma"] = single["idda_ma"]

    functional = [conversion(channel(record, f"vif{name}"), GAIN_WINDOW_START, vddl)[1]
                  for name in ("i", "q")]
    figures["functional"] = int(all(functional))
    figures.update(quadrature(record, GAIN_WINDOW_START, WINDOW))
    return figures


def core_main(folder):
    record = read_wrdata(folder / "iq_core.dat", CORE_COLUMNS)
    report(quadrature(record, CORE_WINDOW_START, CORE_WINDOW))


def wake_main(folder):
    record = read_wrdata(folder / "iq_wake.dat", WAKE_COLUMNS)
    figures = pair_wake_figures(record, supply("SIGNOFF_VDDL"))
    vce, peak = run_vce(folder, PROBES, PHASES)
    figures.update(vce)
    report(figures)
    print(peak)


BENCHES = {"core": core_main, "wake": wake_main}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise MeasurementError(f"usage: python3 -m measure.iq {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](run_folder())


if __name__ == "__main__":
    main_guard(main)
