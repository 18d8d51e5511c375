"""Reset test of the calibration sequencer in Icarus, from unknown and random flop states."""

import os
import re
import subprocess

from .common import ROOT, main_guard, report, run_folder
from .waveform import MeasurementError

SOURCES = ["rtl/cal_sequencer.sv", "benches/cal_sequencer_reset_tb.sv"]
FIGURES = ["unknowns", "reset_errors", "wake_errors", "shutdown_errors"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FINISHED = re.compile(r"^reset test finished, (\d+) cases$", re.MULTILINE)


def parse(log_text):
    """Figures of the testbench log. The log must end its run and print every figure."""
    if not FINISHED.search(log_text):
        raise MeasurementError("the reset test did not finish")
    figures = {}
    for name, value in FIGURE.findall(log_text):
        if name not in FIGURES:
            continue
        try:
            figures[name] = int(value)
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {value}") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the reset test printed no {missing[0]}")
    return figures


def main():
    folder = run_folder()
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    binary = folder / "reset_tb.vvp"

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "cal_sequencer_reset_tb", "-o", str(binary)]
        + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed, see {folder / 'reset_tb.log'}")
    report(parse(run.stdout))


if __name__ == "__main__":
    main_guard(main)
