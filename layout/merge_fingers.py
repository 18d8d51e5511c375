"""Merge the parallel fingers of Magic's extracted Gilbert core into one device each."""

import re
import sys
from collections import defaultdict
from pathlib import Path

SOURCE = Path("build/extracted/gilbert_core.spice")
TARGET = Path("build/extracted/gilbert_core_merged.spice")
SCHEMATIC = Path("cells/gilbert_core.spice")

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN_MODELS = {"npn13g2"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SIZE_UNITS = {"w": "u", "l": "u", "ps": "u", "pd": "u", "as": "p", "ad": "p"}


class ParseError(Exception):
    pass


def number(text, line):
    match = NUMBER.match(text)
    if not match:
        raise ParseError(f"not a number: {text!r} in {line!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def formatted(name, value):
    unit = SIZE_UNITS.get(name, "")
    return f"{value / SCALE[unit]:.6g}{unit}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ParseError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def instance(line):
    words = line.split()
    nets = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(nets) < 2:
        raise ParseError(f"instance with no model: {line!r}")
    return {"name": words[0], "nets": nets[:-1], "model": nets[-1].lower(), "params": params, "line": line}


def schematic_names(path):
    """Schematic device names by model and nets, so merged devices keep their names for probes."""
    names = {}
    for line in logical_lines(path.read_text()):
        if line[:1].lower() in ("x", "m", "q") and not line.startswith("*"):
            device = instance(line.split(";")[0])
            names[(device["model"], tuple(device["nets"]))] = device["name"].lower()
    return names


def oriented(device):
    """Drain and source so that the source is the bulk, with their areas swapped to match."""
    drain, gate, source, bulk = device["nets"]
    params = dict(device["params"])
    if drain == bulk and source != bulk:
        drain, source = source, drain
        for a, b in (("ad", "as"), ("pd", "ps")):
            params[a], params[b] = params.get(b), params.get(a)
    return (drain, gate, source, bulk), params


def merge(devices, names):
    groups = defaultdict(list)
    for device in devices:
        model = device["model"]
        if model in MOS_MODELS:
            nets, params = oriented(device)
            key = (model, nets, params.get("l"))
        elif model in NPN_MODELS:
            nets, params = tuple(device["nets"]), device["params"]
            key = (model, nets, params.get("le"), params.get("we"))
        elif model in RESISTOR_MODELS:
            nets, params = tuple(device["nets"]), device["params"]
            key = (model, nets, params.get("l"), params.get("b"))
        else:
            raise ParseError(f"no merge rule for model {device['model']!r}: {device['line']!r}")
        groups[key].append((nets, params, device))

    merged = []
    for key, members in groups.items():
        model, nets = key[0], key[1]
        first_params, first = members[0][1], members[0][2]
        name = names.get((model, nets), first["name"])
        if len(members) == 1 and name == first["name"]:
            merged.append(first["line"] if model not in MOS_MODELS else line(name, nets, model, first_params))
            continue
        params = dict(first_params)
        if model in MOS_MODELS:
            for size in ("w", "as", "ad", "ps", "pd"):
                params[size] = formatted(size, sum(number(p[size], d["line"]) for _, p, d in members))
            params["ng"] = str(sum(int(p.get("ng", "1")) for _, p, _ in members))
        elif model in NPN_MODELS:
            params["nx"] = str(sum(int(p.get("nx", "1")) for _, p, _ in members))
        else:
            params["w"] = formatted("w", sum(number(p["w"], d["line"]) for _, p, d in members))
        merged.append(line(name, nets, model, params))
    return merged


def line(name, nets, model, params):
    return " ".join([name, *nets, model] + [f"{k}={v}" for k, v in params.items() if v is not None])


def main(source=SOURCE, target=TARGET):
    names = schematic_names(SCHEMATIC)
    header, devices, parasitics, footer = [], [], [], []
    for text in logical_lines(source.read_text()):
        first = text[:1].lower()
        if not text.strip() or text.startswith("*"):
            continue
        if text.lower().startswith(".subckt"):
            header.append(text)
        elif text.lower().startswith(".ends"):
            footer.append(text)
        elif first == "x":
            devices.append(instance(text))
        elif first in ("c", "r") and len(text.split()) == 4:
            number(text.split()[3], text)
            parasitics.append(text)
        else:
            raise ParseError(f"cannot read line: {text!r}")
    if len(header) != 1 or len(footer) != 1:
        raise ParseError(f"{source} must hold exactly one subcircuit")

    merged = merge(devices, names)
    target.write_text("\n".join(
        [f"* Generated by layout/merge_fingers.py from {source}, with parallel fingers merged; do not edit",
         *header, *merged, *parasitics, *footer]) + "\n")
    print(f"wrote {target}: {len(devices)} extracted devices merged into {len(merged)}, "
          f"{len(parasitics)} parasitic elements kept")


if __name__ == "__main__":
    try:
        main(*[Path(arg) for arg in sys.argv[1:3]])
    except (ParseError, OSError, KeyError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
