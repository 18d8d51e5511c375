"""Merge the parallel fingers of a drawn block's Magic extraction into its schematic's devices."""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN_MODELS = {"npn13g2"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SIZE_UNITS = {"w": "u", "l": "u", "ps": "u", "pd": "u", "as": "p", "ad": "p"}


class ParseError(Exception):
    pass


def paths(cell):
    """Magic's extraction, the merged netlist and the schematic of a drawn block."""
    extracted = Path("build/extracted")
    return extracted / f"{cell}.spice", extracted / f"{cell}_merged.spice", Path(f"cells/{cell}.spice")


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


def matched_nets(model, nets):
    """The nets under which a device is looked up: a resistor's two ends in either order."""
    if model in RESISTOR_MODELS:
        return (*sorted(nets[:2]), *nets[2:])
    return tuple(nets)


def schematic_devices(path):
    """Schematic devices by model and matched nets, each as (name, nets), in the schematic's order."""
    devices = defaultdict(list)
    for line in logical_lines(path.read_text()):
        if line[:1].lower() in ("x", "m", "q"):
            device = instance(line.split(";")[0])
            key = (device["model"], matched_nets(device["model"], device["nets"]))
            devices[key].append((device["name"].lower(), tuple(device["nets"])))
    return devices


def oriented(device, schematic):
    """Drain and source with the source on the bulk, or else as the schematic has them, areas swapped to match."""
    drain, gate, source, bulk = device["nets"]
    params = dict(device["params"])
    turned = (device["model"], (source, gate, drain, bulk))
    if (drain == bulk and source != bulk) or (bulk not in (drain, source) and turned in schematic):
        drain, source = source, drain
        for a, b in (("ad", "as"), ("pd", "ps")):
            params[a], params[b] = params.get(b), params.get(a)
    return (drain, gate, source, bulk), params


def terminals(model):
    """The number of terminals, and how many of them lead the current (the rest are bulk or substrate)."""
    for models, count, leading in ((MOS_MODELS, 4, 3), (NPN_MODELS, 4, 3), (RESISTOR_MODELS, 3, 2),
                                   (CAPACITOR_MODELS, 2, 2)):
        if model in models:
            return count, leading
    raise ParseError(f"no merge rule for model {model!r}")


def is_dummy(device):
    """Whether every terminal but the bulk is on one net, as a dummy resistor tied to lo_bias at both ends."""
    count, leading = terminals(device["model"])
    if len(device["nets"]) != count:
        raise ParseError(f"{device['model']} needs {count} terminals: {device['line']!r}")
    return len(set(device["nets"][:leading])) == 1


def group_key(device, schematic):
    model = device["model"]
    if model in MOS_MODELS:
        nets, params = oriented(device, schematic)
        return (model, nets, params.get("l")), nets, params
    nets, params = tuple(device["nets"]), device["params"]
    if model in NPN_MODELS:
        return (model, nets, params.get("le"), params.get("we")), nets, params
    if model in RESISTOR_MODELS:
        return (model, matched_nets(model, nets), params.get("l"), params.get("b")), nets, params
    return (model, nets), nets, params


def merged_params(model, members):
    params = dict(members[0][1])
    if model in MOS_MODELS:
        for size in ("w", "as", "ad", "ps", "pd"):
            params[size] = formatted(size, sum(number(p[size], d["line"]) for _, p, d in members))
        params["ng"] = str(sum(int(p.get("ng", "1")) for _, p, _ in members))
    elif model in NPN_MODELS:
        params["nx"] = str(sum(int(p.get("nx", "1")) for _, p, _ in members))
    elif model in RESISTOR_MODELS:
        params["w"] = formatted("w", sum(number(p["w"], d["line"]) for _, p, d in members))
    else:
        # One plate of the summed area and the summed perimeter, which is what the kit's model reads.
        area = sum(number(p["w"], d["line"]) * number(p["l"], d["line"]) for _, p, d in members)
        half_perimeter = sum(number(p["w"], d["line"]) + number(p["l"], d["line"]) for _, p, d in members)
        width = (half_perimeter + math.sqrt(half_perimeter ** 2 - 4 * area)) / 2
        params["w"], params["l"] = formatted("w", width), formatted("l", area / width)
    return params


def merge(devices, schematic):
    """Merged device lines, the number of dummies dropped, and the devices that match no schematic device."""
    groups = defaultdict(list)
    dummies = 0
    unmatched = []
    for device in devices:
        if is_dummy(device):
            dummies += 1
            continue
        key, nets, params = group_key(device, schematic)
        groups[key].append((nets, params, device))

    merged = []
    for key, members in groups.items():
        model = key[0]
        named = schematic.get((model, key[1]), [])
        if not named:
            unmatched += [device["name"] for _, _, device in members]
        if model in CAPACITOR_MODELS and len(named) != 1 and len(members) != len(named):
            merged += [members_line(model, [member], None) for member in members]
            continue
        if len(named) > 1:
            if len(members) % len(named):
                raise ParseError(f"{len(members)} extracted {model} devices cannot share out among "
                                 f"the {len(named)} schematic devices {[name for name, _ in named]}")
            share = len(members) // len(named)
            merged += [members_line(model, members[index * share:(index + 1) * share], entry)
                       for index, entry in enumerate(named)]
            continue
        merged.append(members_line(model, members, named[0] if named else None))
    return merged, dummies, unmatched


def members_line(model, members, schematic_entry):
    """One device for the members, named and wired as its schematic device where there is one."""
    nets, params, first = members[0]
    name = first["name"]
    if schematic_entry is not None:
        name, schematic_nets = schematic_entry
        if model in RESISTOR_MODELS:
            nets = schematic_nets
    if len(members) == 1 and name == first["name"]:
        return first["line"] if model not in MOS_MODELS else line(name, nets, model, params)
    return line(name, nets, model, merged_params(model, members) if len(members) > 1 else params)


def line(name, nets, model, params):
    return " ".join([name, *nets, model] + [f"{k}={v}" for k, v in params.items() if v is not None])


def merge_file(source, target, schematic_path):
    schematic = schematic_devices(schematic_path)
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

    merged, dummies, unmatched = merge(devices, schematic)
    target.write_text("\n".join(
        [f"* Generated by layout/merge_fingers.py from {source}, with parallel fingers merged; do not edit",
         *header, *merged, *parasitics, *footer]) + "\n")
    print(f"wrote {target}: {len(devices)} extracted devices merged into {len(merged)}, "
          f"{len(parasitics)} parasitic elements kept")
    if dummies:
        print(f"dropped {dummies} dummy devices with every terminal but the bulk on one net")
    if unmatched:
        print(f"kept as extracted, matching no schematic device by model and nets: {' '.join(unmatched)}")


def main():
    if len(sys.argv) != 2:
        raise ParseError("usage: layout/merge_fingers.py CELL")
    merge_file(*paths(sys.argv[1]))


if __name__ == "__main__":
    try:
        main()
    except (ParseError, OSError, KeyError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
