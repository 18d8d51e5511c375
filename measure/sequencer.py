"""Reset test and self-checking bench of the calibration sequencer in Icarus."""

import os
import re
import subprocess

from .common import ROOT, main_guard, report, run_folder
from .waveform import MeasurementError

RESET_SOURCES = ["rtl/cal_sequencer.sv", "benches/cal_sequencer_reset_tb.sv"]
BENCH_SOURCES = ["rtl/cal_sequencer.sv", "benches/mixer_offset_model.sv", "benches/cal_sequencer_tb.sv"]
RESET_FIGURES = ["unknowns", "reset_errors", "wake_errors", "shutdown_errors"]
BENCH_FIGURES = ["failures"]
FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)
RESET_FINISHED = re.compile(r"^reset test finished, (\d+) cases$", re.MULTILINE)
BENCH_FINISHED = re.compile(r"^sequencer bench finished, (\d+) cases, (\d+) checks$", re.MULTILINE)


def figures_of(log_text, names, what):
    figures = {}
    for name, value in FIGURE.findall(log_text):
        if name not in names:
            continue
        if name in figures:
            raise MeasurementError(f"the {what} printed {name} twice")
        try:
            figures[name] = int(value.strip())
        except ValueError as error:
            raise MeasurementError(f"{name}: unreadable value {value}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the {what} printed no {missing[0]}")
    return figures


def parse(log_text):
    """Figures of the reset test's log. The log must end its run and print every figure."""
    if not RESET_FINISHED.search(log_text):
        raise MeasurementError("the reset test did not finish")
    return figures_of(log_text, RESET_FIGURES, "reset test")


def parse_bench(log_text):
    """Figures of the self-checking bench's log, which must finish after at least one check."""
    finished = BENCH_FINISHED.search(log_text)
    if not finished:
        raise MeasurementError("the sequencer bench did not finish")
    if int(finished.group(1)) == 0 or int(finished.group(2)) == 0:
        raise MeasurementError("the sequencer bench ran no check")
    return figures_of(log_text, BENCH_FIGURES, "sequencer bench")


def simulate(folder, name, top, sources, seed, channels=1):
    """Build and run one testbench for the given number of channels. Returns its log."""
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-P", f"{top}.CHANNELS={channels}", "-o", str(binary)]
        + [str(ROOT / source) for source in sources],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed on {top}: {build.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}"], cwd=folder,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed, see {log}")
    return run.stdout


def main():
    # vvp runs inside the folder, so the binary needs an absolute path
    folder = run_folder().resolve()
    seed = os.environ.get("SIGNOFF_SEED") or "1"

    figures = {}
    for channels, prefix in ((1, ""), (2, "iq_")):
        reset = parse(simulate(folder, f"{prefix}reset_tb", "cal_sequencer_reset_tb", RESET_SOURCES, seed,
                               channels))
        bench = parse_bench(simulate(folder, f"{prefix}sequencer_tb", "cal_sequencer_tb", BENCH_SOURCES, seed,
                                     channels))
        figures.update({prefix + name: value for name, value in {**reset, **bench}.items()})
    report(figures)


if __name__ == "__main__":
    main_guard(main)
