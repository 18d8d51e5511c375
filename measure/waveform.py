"""Reading ngspice wrdata files and coherent tone measurements."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


# The simulator's first saved point can sit a few femtoseconds after the
# requested start, so a window may overhang the record by this much.
EDGE_TOLERANCE = 1e-12


def check_window(time, start, stop):
    if (start < time[0] - EDGE_TOLERANCE or stop > time[-1] + EDGE_TOLERANCE
            or stop <= start):
        raise MeasurementError(
            f"window {start:g}..{stop:g} s is outside the record {time[0]:g}..{time[-1]:g} s")


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file into a dict of arrays keyed by `names`.

    wrdata writes a time column before every vector, so a file of N vectors
    has 2N columns. The time column of the first vector is kept as "time".
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: too few rows or non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def resample(time, value, start, stop, points):
    check_window(time, start, stop)
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop, step=2.5e-12):
    """Peak amplitude and phase (rad) of one tone over a window.

    The window must hold a whole number of periods of every tone present, so
    that a single DFT bin gives the amplitude without leakage.
    """
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(
            f"window of {stop - start:g} s is not a whole number of {frequency:g} Hz periods")
    # Sample well above every harmonic of the LO, not only the tone asked for,
    # because anything above half the sample rate folds onto the bin.
    points = int(round((stop - start) / step))
    grid, samples = resample(time, value, start, stop, points)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return abs(phasor), float(np.angle(phasor))


def wrap_degrees(angle):
    """An angle in degrees wrapped into -180..180."""
    return (angle + 180.0) % 360.0 - 180.0


def unwrapped(angles, reference):
    """Angles in degrees, each moved by whole turns to within half a turn of the reference."""
    return {key: reference + wrap_degrees(angle - reference) for key, angle in angles.items()}


def worst_over_phase(values):
    """Largest magnitude of c + a cos(phase) + b sin(phase) through signed values at equally spaced phases.

    values maps each phase in degrees to its value. Returns the magnitude and the phase where it falls.
    """
    phases = sorted(values)
    count = len(phases)
    if count < 3:
        raise MeasurementError(f"{count} phases cannot fix a constant and a sinusoid")
    if any(abs(wrap_degrees(phase - phases[0] - 360.0 * index / count)) > 1e-6
           for index, phase in enumerate(phases)):
        raise MeasurementError(f"phases {phases} are not equally spaced over a turn")
    angles = np.radians(phases)
    samples = np.array([values[phase] for phase in phases])
    constant = float(np.mean(samples))
    cosine = 2.0 / count * float(np.sum(samples * np.cos(angles)))
    sine = 2.0 / count * float(np.sum(samples * np.sin(angles)))
    crest = math.degrees(math.atan2(sine, cosine))
    worst_phase = crest if constant >= 0 else crest + 180.0
    return abs(constant) + math.hypot(cosine, sine), worst_phase % 360.0


def mean(time, value, start, stop):
    """Time average over a window, by trapezoids on the simulator's own points."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))
