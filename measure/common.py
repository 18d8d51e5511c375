"""Shared pieces of the bench post-processors."""

import os
import sys
from pathlib import Path

from .waveform import MeasurementError

LO_HZ = 2.42e9
RF_HZ = 2.44e9
IF_HZ = 20e6

# the project root, which holds benches/ and rtl/
ROOT = Path(__file__).resolve().parent.parent


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


# compiled kit models that a deck of our own loads through .spiceinit
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def write_spiceinit(folder, extra=()):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def signoff_netlist():
    """The header and netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasurementError(f"sign-off environment incomplete: {error}") from error


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{name} is not set to a number") from error


def first_crossing(time, value, level, rising=True, after=0.0):
    """Time of the first crossing of `level` after `after`, by linear interpolation."""
    above = value > level
    edges = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    edges &= time[1:] > after
    index = next(iter(edges.nonzero()[0]), None)
    if index is None:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:g} after {after:g} s")
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def lo_periods(duration):
    """Longest whole number of LO periods that fits in `duration`, in seconds."""
    count = int(duration * LO_HZ)
    if count < 1:
        raise MeasurementError(f"{duration:g} s holds no whole LO period")
    return count / LO_HZ


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
