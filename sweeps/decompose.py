"""The pair's I/Q spread over mismatch, with the kit's mismatch on one device group at a time."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from fnmatch import fnmatchcase
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mixer.toml"
BENCH = "iq_core"
RECORD = "iq_core.dat"
TOP = "bench"

NPN = ("npn13g2",)
PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_DEVICES = frozenset(NPN + PASSIVES + MOS)

FIGURES = ("gain_i_db", "gain_q_db", "phase_deviation_deg")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
INLINE_COMMENT = re.compile(r";|\s\$|\s//")


class DecompositionError(RuntimeError):
    pass


class Group(NamedTuple):
    title: str
    cell: str
    instance: str
    models: tuple

    def holds(self, cell, instance, model):
        return (model in self.models and fnmatchcase(cell, self.cell)
                and fnmatchcase(instance, self.instance))


GROUPS = {
    "first_stage": Group("first CML stage", "lo_buffer_iq", "xqa_*", NPN),
    "second_stage": Group("second CML stage", "lo_buffer_iq", "xqc_*", NPN),
    "followers": Group("emitter followers", "lo_buffer_iq", "xq_ef_*", NPN),
    "quads": Group("quads", "gilbert_core", "xq_sw*", NPN),
    "rf_pairs": Group("RF pairs", "gilbert_core", "xq_rf_*", NPN),
    "passives": Group("passives", "*", "*", PASSIVES),
    "mos": Group("MOS", "*", "*", MOS),
}
FULL = "all devices"


# netlist rewrite

def statements(text):
    """Netlist lines with their continuations joined; comment lines stay where they were."""
    joined = []
    last = None
    for raw in text.splitlines():
        if raw.startswith("+"):
            if last is None:
                raise DecompositionError(f"continuation with nothing to continue: {raw!r}")
            joined[last] += " " + raw[1:].strip()
            continue
        joined.append(raw.rstrip())
        if raw.strip() and not raw.lstrip().startswith("*"):
            last = len(joined) - 1
    return joined


def split_comment(line):
    match = INLINE_COMMENT.search(line)
    if not match:
        return line, ""
    return line[:match.start()].rstrip(), " " + line[match.start():].strip()


def subcircuits(text):
    names = set()
    for line in statements(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


class Device(NamedTuple):
    cell: str
    name: str
    model: str
    words: list
    comment: str


def parse_instance(body, cell):
    """An X line's name, model and words; parameters may be written with spaces round '='."""
    words = re.sub(r"\s*=\s*", "=", body).split()
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise DecompositionError(f"{cell}: instance with no model: {body!r}")
    return positional[0].lower(), positional[-1].lower(), words


def walk(text, cells):
    """Each joined line of a netlist with the kit device it holds, or None.

    `cells` names the subcircuits that are ours, whose instances only carry the hierarchy.
    """
    hierarchy = []
    control = False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        device = None
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control or not words or keyword.startswith("*"):
            pass
        elif keyword == ".subckt":
            hierarchy.append(words[1].lower())
        elif keyword == ".ends":
            if not hierarchy:
                raise DecompositionError(f".ends outside a subcircuit: {line!r}")
            hierarchy.pop()
        elif keyword[0] in "mq":
            raise DecompositionError(f"bare device, out of reach of the kit's mismatch switch: {line!r}")
        elif keyword[0] == "x":
            cell = hierarchy[-1] if hierarchy else TOP
            body, comment = split_comment(line)
            name, model, instance_words = parse_instance(body, cell)
            if model in KIT_DEVICES:
                device = Device(cell, name, model, instance_words, comment)
            elif model not in cells:
                raise DecompositionError(f"{cell}/{name}: {model} is neither a kit device of the groups nor a cell")
        yield line, device
    if hierarchy:
        raise DecompositionError(f"subcircuit {hierarchy[-1]} has no .ends")


def rewrite(text, group, cells):
    """The netlist with mm_ok=0 on every kit device outside `group`, and the devices left drawing."""
    lines, drawing = [], []
    for line, device in walk(text, cells):
        if device and group.holds(device.cell, device.name, device.model):
            drawing.append(f"{device.cell}/{device.name}")
        elif device:
            kept = [word for word in device.words if not word.lower().startswith("mm_ok=")]
            line = " ".join(kept + ["mm_ok=0"]) + device.comment
        lines.append(line)
    return "\n".join(lines) + "\n", drawing


def ungrouped(texts, cells):
    """Kit devices that no group holds, as cell/instance."""
    return sorted({f"{device.cell}/{device.name}" for text in texts for _, device in walk(text, cells)
                   if device and not any(group.holds(device.cell, device.name, device.model)
                                         for group in GROUPS.values())})


# run folders

def sample_folders(nominal_folder, samples_folder, corner, count):
    """The nominal run and each mismatch sample's run, checked for their seeds."""
    nominal = nominal_folder / "spec" / BENCH / corner
    spec = samples_folder / "spec" / BENCH
    samples = [spec / f"{corner}_sample_{index}" for index in range(1, count + 1)]
    for folder in [nominal] + samples:
        for name in ("run.sp", "cells.spice", RECORD):
            if not (folder / name).is_file():
                raise DecompositionError(f"{folder / name} is missing")
    for index, folder in enumerate(samples, start=1):
        if not re.search(rf"^\.option seed={index}\s*$", (folder / "run.sp").read_text(), re.MULTILINE):
            raise DecompositionError(f"{folder / 'run.sp'} does not hold seed {index}")
    return nominal, samples


def prepare(source, target, group):
    """A copy of one sample's run folder with mismatch on the group alone."""
    deck = (source / "run.sp").read_text()
    if not re.search(r"^\.include\s+\"?cells\.spice\"?\s*$", deck, re.MULTILINE | re.IGNORECASE):
        raise DecompositionError(f"{source / 'run.sp'} does not include its own cells.spice")
    netlist = (source / "cells.spice").read_text()
    if re.search(r"^\s*\.(include|lib)\b", netlist, re.MULTILINE | re.IGNORECASE):
        raise DecompositionError(f"{source / 'cells.spice'} includes other files, which the rewrite cannot reach")

    cells = subcircuits(netlist)
    netlist, drawing_cells = rewrite(netlist, group, cells)
    deck, drawing_top = rewrite(deck, group, cells)
    drawing = drawing_cells + drawing_top
    if not drawing:
        raise DecompositionError(f"group {group.title!r} holds no device of {source}")

    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    (target / "run.sp").write_text(deck)
    (target / "cells.spice").write_text(netlist)
    return drawing


def simulate(folder, spice_folder):
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(spice_folder), "PDK": "ihp-sg13g2"}
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DecompositionError(f"ngspice failed in {folder} (exit {result.returncode}), see run.log")
    if not (folder / RECORD).is_file():
        raise DecompositionError(f"ngspice wrote no {RECORD} in {folder}, see run.log")


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DecompositionError(f"{source}: unreadable figure {line!r}") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DecompositionError(f"{source}: no {', '.join(missing)} in the measurement")
    if not all(math.isfinite(figures[name]) for name in FIGURES):
        raise DecompositionError(f"{source}: non-finite figure")
    return figures


def measure(folder):
    """The bench's own post-processing, as signoff runs it."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, "-m", "measure.iq", "core"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "figures.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DecompositionError(f"measurement failed in {folder}: {result.stderr.strip()}")
    figures = parse_figures(result.stdout, folder / "figures.log")
    return figures["gain_i_db"] - figures["gain_q_db"], figures["phase_deviation_deg"]


def rerun(source, target, group, spice_folder):
    prepare(source, target, group)
    simulate(target, spice_folder)
    return measure(target)


# table

class Row(NamedTuple):
    title: str
    imbalance_db: list
    deviation_deg: list


def spread(values):
    """Lowest, highest and rms of a list of signed values."""
    if not values:
        raise DecompositionError("no values to spread")
    return min(values), max(values), math.sqrt(sum(value * value for value in values) / len(values))


def row(title, samples, nominal_phase_deg):
    """Signed imbalance of each sample, and its phase error less the nominal run's."""
    return Row(title, [imbalance for imbalance, _ in samples],
               [phase - nominal_phase_deg for _, phase in samples])


def table(rows, heading):
    lines = heading + [
        "",
        "| Mismatch only in | Samples | Imbalance I-Q (dB) | rms (dB) | Phase deviation (deg) | rms (deg) |",
        "|---|---|---|---|---|---|",
    ]
    for entry in rows:
        low, high, rms = spread(entry.imbalance_db)
        phase_low, phase_high, phase_rms = spread(entry.deviation_deg)
        lines.append(f"| {entry.title} | {len(entry.imbalance_db)} | {low:+.3f} to {high:+.3f} | {rms:.3f} "
                     f"| {phase_low:+.2f} to {phase_high:+.2f} | {phase_rms:.2f} |")
    return "\n".join(lines) + "\n"


# run

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DecompositionError(f"cannot read the commit: {error}") from error
    return f"{head} with uncommitted changes" if changes else head


def selected_groups(text):
    if text == "all":
        return list(GROUPS)
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in GROUPS]
    if unknown or not names:
        raise DecompositionError(f"unknown groups {unknown or text!r}; known: {', '.join(GROUPS)}")
    return names


def run_all(jobs, tasks):
    """Results of (key, function, arguments) tasks; the first failure cancels what has not started."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def decompose(corner, count, groups, jobs, out):
    started = time.monotonic()
    revision = commit()
    base = out / corner
    if base.exists():
        shutil.rmtree(base)
    nominal_folder = base / "nominal"
    samples_folder = base / "samples"

    # the nominal run, then the samples with every device drawing
    # No nominal row reads the bench, so a run with samples leaves the nominal case out.
    for folder, runs in ((nominal_folder, 0), (samples_folder, count)):
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(runs),
                   "-j", str(jobs), "--out", str(folder)]
        print(" ".join(command), flush=True)
        # signoff sim also exits 1 for a missed row, so each run is judged below by its own
        # record and measurement.
        status = subprocess.run(command, cwd=ROOT).returncode
        if status not in (0, 1):
            raise DecompositionError(f"signoff sim failed (exit {status})")
    nominal, samples = sample_folders(nominal_folder, samples_folder, corner, count)
    spice_folder = samples_folder / "spice"

    # the same samples, one group drawing
    tasks = [(("nominal", 0), measure, (nominal,))]
    tasks += [((FULL, index), measure, (folder,)) for index, folder in enumerate(samples)]
    tasks += [((name, index), rerun, (folder, base / name / folder.name, GROUPS[name], spice_folder))
              for name in groups for index, folder in enumerate(samples)]
    results = run_all(jobs, tasks)

    nominal_imbalance, nominal_phase = results[("nominal", 0)]
    rows = [row(FULL, [results[(FULL, index)] for index in range(count)], nominal_phase)]
    rows += [row(GROUPS[name].title, [results[(name, index)] for index in range(count)], nominal_phase)
             for name in groups]

    first = [(samples[0] / name).read_text() for name in ("cells.spice", "run.sp")]
    outside = ungrouped(first, subcircuits(first[0]))

    heading = [
        f"# {BENCH} mismatch decomposition at {corner}",
        "",
        f"Commit {revision}; {count} samples, seeds 1 to {count}. Nominal run: imbalance "
        f"{nominal_imbalance:+.3f} dB, phase error {nominal_phase:+.2f} deg (Q leading I past 90 is positive). "
        "Imbalance is I less Q; phase deviation is each sample's phase error less the nominal one.",
        "",
        "Kit devices in no group: " + (", ".join(outside) if outside else "none") + ".",
    ]
    text = table(rows, heading)
    (base / "table.md").write_text(text)
    print(text)

    children = os.times()
    runs = count * (len(groups) + 1) + 1
    print(f"{runs} runs of {BENCH} at {corner}: {time.monotonic() - started:.0f} s wall, "
          f"{children.children_user + children.children_system:.0f} s CPU")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--groups", default="all", help=f"all, or some of {','.join(GROUPS)}")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "decomposition")
    arguments = parser.parse_args()
    if arguments.samples < 2 or arguments.jobs < 1:
        parser.error("signoff sim takes two samples or more, and one job or more")
    try:
        decompose(arguments.corner, arguments.samples, selected_groups(arguments.groups),
                  arguments.jobs, arguments.out.resolve())
    except DecompositionError as error:
        print(f"decomposition failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
