"""Typical curves of the datasheet, drawn from sign-off run folders and the model's compression sweep."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.common import IF_HZ, LO_HZ, RF_HZ  # noqa: E402
from measure.convert import WINDOW  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata, resample  # noqa: E402
from measure.iq import WAKE_COLUMNS as IQ_COLUMNS  # noqa: E402
from measure.wake import COLUMNS as WAKE_COLUMNS, GAIN_WINDOW_START  # noqa: E402

FIGURE_SIZE = (6.0, 3.6)
DPI = 110
OFFSET_LIMIT_MV = 8.0
SAMPLES = 10
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def if_spectrum(run, out):
    record = read_wrdata(run / "wake" / "tt" / "wake.dat", WAKE_COLUMNS)
    step = 2.5e-12
    points = int(round(WINDOW / step))
    _, samples = resample(record["time"], record["vif"], GAIN_WINDOW_START, GAIN_WINDOW_START + WINDOW,
                          points)
    spectrum = 2.0 / points * np.abs(np.fft.rfft(samples))
    frequency = np.fft.rfftfreq(points, step)
    keep = (frequency > 0) & (frequency <= 6e9)
    level = 20 * np.log10(np.maximum(spectrum[keep], 1e-9))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency[keep], level, drawstyle="steps-mid", linewidth=0.8)
    for name, f in (("IF", IF_HZ), ("LO and RF", LO_HZ), ("LO + RF", LO_HZ + RF_HZ)):
        axes.axvline(f, color="grey", linewidth=0.5, linestyle=":")
        axes.annotate(name, (f, -20), rotation=90, fontsize=7, ha="right")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IF differential (dBV peak)")
    axes.set_ylim(-180, 0)
    axes.set_title("IF spectrum, -30 dBm at 2.44 GHz, typical corner", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out / "if_spectrum.png")


def compression(sweep, out):
    rows = []
    try:
        with open(sweep, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append((float(row["available_dbm"]), float(row["gain_over_emf_db"])))
    except (OSError, KeyError, ValueError) as error:
        raise MeasurementError(f"cannot read {sweep}: {error}") from error
    if len(rows) < 3:
        raise MeasurementError(f"{sweep}: too few points")
    power, gain = np.array(rows).T
    small = gain[0]
    below = np.nonzero(gain <= small - 1.0)[0]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(power, gain, marker=".", linewidth=1)
    axes.axhline(small - 1.0, color="grey", linewidth=0.5, linestyle=":")
    if below.size:
        index = below[0]
        p1db = np.interp(small - 1.0, gain[index - 1:index + 1][::-1], power[index - 1:index + 1][::-1])
        axes.axvline(p1db, color="grey", linewidth=0.5, linestyle=":")
        axes.annotate(f"P1dB {p1db:.1f} dBm", (p1db, small - 1.0), fontsize=8,
                      xytext=(5, 8), textcoords="offset points")
    axes.set_xlabel("available RF power (dBm)")
    axes.set_ylabel("IF amplitude over source EMF (dB)")
    axes.set_title("Gain against input power, model, typical corner", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, out / "gain_compression.png")


def figures_of(post_log):
    try:
        text = post_log.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {post_log}: {error}") from error
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def offset_trim(run, out):
    before, after = [], []
    for sample in range(1, SAMPLES + 1):
        figures = figures_of(run / "calibrate" / f"tt_sample_{sample}" / "post.log")
        try:
            before.append(figures["offset_raw_mv"])
            after.append(figures["offset_mv"])
        except KeyError as error:
            raise MeasurementError(f"sample {sample} printed no {error}") from error
    index = np.arange(1, SAMPLES + 1)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.bar(index - 0.2, before, width=0.4, label="before trim (mid-scale)")
    axes.bar(index + 0.2, after, width=0.4, label="after trim")
    axes.axhline(OFFSET_LIMIT_MV, color="red", linewidth=0.7, linestyle="--", label="limit")
    axes.set_xticks(index)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|IF differential offset| (mV)")
    axes.set_title("Offset before and after trim, ten samples, typical corner", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, out / "offset_trim.png")


def wake_waveforms(run, out):
    record = read_wrdata(run / "wake" / "tt" / "wake.dat", WAKE_COLUMNS)
    time = record["time"] * 1e9

    figure, (logic, analog) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2),
                                           gridspec_kw={"height_ratios": [1, 1.4]})
    for offset, name in enumerate(("en", "strobe", "ready")):
        logic.plot(time, record[name] + 1.5 * (2 - offset), linewidth=0.8, label=name)
    logic.set_yticks([3.0 + 0.6, 1.5 + 0.6, 0.6], ["en", "strobe", "ready"])
    logic.set_title("Wake-up, calibration, -30 dBm tone, 0 dBm burst and power-down, typical corner",
                    fontsize=9)

    # LO residue swamps the trim steps, so the IF difference is averaged over whole LO periods
    span = max(1, int(round(1 / LO_HZ / np.median(np.diff(record["time"])))))
    kernel = np.ones(span) / span
    analog.plot(time, record["vif"] * 1e3, linewidth=0.3, color="lightgrey", label="IF difference")
    analog.plot(time, np.convolve(record["vif"], kernel, mode="same") * 1e3, linewidth=0.8,
                label="averaged over one LO period")
    # the 0 dBm burst runs off this scale, which is set for the trim steps
    analog.set_ylim(-50, 50)
    analog.set_xlabel("time (ns)")
    analog.set_ylabel("if_p - if_n (mV)")
    analog.legend(fontsize=7, loc="lower left")
    analog.grid(True, linewidth=0.3)
    save(figure, out / "wake.png")


def iq_outputs(run, out):
    record = read_wrdata(run / "iq_wake" / "tt" / "iq_wake.dat", IQ_COLUMNS)
    inside = (record["time"] >= GAIN_WINDOW_START) & (record["time"] <= GAIN_WINDOW_START + WINDOW)
    time = record["time"][inside]

    # LO residue averaged over one LO period, as in the wake curve
    span = max(1, int(round(1 / LO_HZ / np.median(np.diff(time)))))
    kernel = np.ones(span) / span
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for name, label in (("vifi", "I (ifi_p - ifi_n)"), ("vifq", "Q (ifq_p - ifq_n)")):
        axes.plot(time * 1e9, np.convolve(record[name][inside], kernel, mode="same") * 1e3,
                  linewidth=0.9, label=label)
    axes.set_xlim(time[span] * 1e9, time[-span] * 1e9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("IF differential (mV)")
    axes.set_title("I and Q IF outputs, -30 dBm at 2.44 GHz, whole pair, typical corner", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "iq_outputs.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/mixer/spec"),
                        help="spec folder of a sign-off run of signoff/mixer.toml")
    parser.add_argument("--sweep", type=Path, default=None,
                        help="the model's compression sweep, by default that of the run's model bench at tt")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if_spectrum(arguments.run, arguments.out)
        offset_trim(arguments.run, arguments.out)
        wake_waveforms(arguments.run, arguments.out)
        iq_outputs(arguments.run, arguments.out)
        compression(arguments.sweep or arguments.run / "model" / "tt" / "model" / "compression.csv",
                    arguments.out)
    except MeasurementError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
