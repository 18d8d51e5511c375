"""Half-ranges of the offset DAC about mid-scale, from the dac bench."""

from .common import main_guard, report, run_folder
from .waveform import mean, read_wrdata

# 50 ns before the end of each code step in the deck, clear of the next edge
WINDOWS = {"mid": (245e-9, 295e-9), "zero": (445e-9, 495e-9), "full": (645e-9, 695e-9)}


def span(record):
    """The smaller of the two IF differential half-ranges about mid-scale, in mV."""
    time, vif = record["time"], record["vif"]
    level = {code: mean(time, vif, *window) for code, window in WINDOWS.items()}
    return min(abs(level["zero"] - level["mid"]), abs(level["full"] - level["mid"])) * 1e3


def main():
    report({"span_mv": span(read_wrdata(run_folder() / "dac.dat", ["vif"]))})


if __name__ == "__main__":
    main_guard(main)
