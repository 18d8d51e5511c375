"""Power-down current of the powerdown bench, summed over both supplies."""

from .common import first_crossing, lo_periods, main_guard, report, run_folder, supply
from .waveform import mean, read_wrdata

COLUMNS = ["en", "idda", "iddl"]
# The ordered shutdown takes eight cycles, and the window starts 20 cycles
# after the fall of en so that every bias node has settled.
SETTLE = 20 * 20e-9
WINDOW = 200e-9


def powerdown_current(record, vddl):
    """Mean supply current in uA over whole LO periods, once the shutdown is over."""
    time = record["time"]
    t_off = first_crossing(time, record["en"], vddl / 2, rising=False)
    start = t_off + SETTLE
    stop = start + lo_periods(min(WINDOW, time[-1] - start))
    total = -(mean(time, record["idda"], start, stop) + mean(time, record["iddl"], start, stop))
    return total * 1e6


def main():
    record = read_wrdata(run_folder() / "powerdown.dat", COLUMNS)
    report({"idd_ua": powerdown_current(record, supply("SIGNOFF_VDDL"))})


if __name__ == "__main__":
    main_guard(main)
