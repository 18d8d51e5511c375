"""Vce figures of the wake_steps bench."""

from pathlib import Path

from .common import main_guard, report, run_folder
from .wake import STEPS_PHASES, run_vce

PROBES = Path("benches/vce_probes_steps.inc")


def main():
    figures, peak = run_vce(run_folder(), PROBES, STEPS_PHASES)
    report(figures)
    print(peak)


if __name__ == "__main__":
    main_guard(main)
