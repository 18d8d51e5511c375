"""Floorplan of the quadrature LO buffer, drawn from the kit's PCells."""

from pathlib import Path

import kit_pcells  # noqa: F401  loads the kit's PCell library, which klayout.db then finds
import klayout.db as db

OUTPUT = Path("build/layout/lo_buffer_iq.gds")

# layers, TopMetal1 as metal 6
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
THICK_OXIDE = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM = (36, 0)

# rules, um
GRID = 0.005
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_SPACE = 0.29
METAL_OVER_VIA = 0.05
VIA_PAD = VIA_SIZE + 2 * METAL_OVER_VIA
TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_METAL_OVER_VIA = 0.42
GATE_EXTENSION = 0.18
THICK_OXIDE_MARGIN = 0.52
PLATE_OVER_MIM = 0.6
RESISTOR_HEAD = 0.43

# devices
SERIES = {"w": "4u", "l": "7.575u"}
SPLIT_CAP = {"w": "9.23u", "l": "9.23u"}
BRANCH = {"w": "4u", "l": "11.245u"}
BRANCH_CAP = {"w": "6.02u", "l": "6.02u"}
COUPLING = {"w": "50u", "l": "50u"}
BIAS_CAP = {"w": "25u", "l": "25u"}
TERMINATION = {"w": "4u", "l": "1.185u"}
LEG = {"w": "4u", "l": "9.2u"}
POLE1 = {"w": "4u", "l": "1.44u"}
POLE1_CAP = {"w": "13.51u", "l": "13.51u"}
POLE2 = {"w": "4u", "l": "1.23u"}
POLE2_CAP = {"w": "8.18u", "l": "8.18u"}
AMP_LOAD = {"w": "2u", "l": "2.815u"}
CML_LOAD = {"w": "2u", "l": "3.74u"}
PULL_UP = {"w": "1u", "l": "77u"}
UNIT = {"Nx": 1}
FOLLOWER = {"Nx": 2}
AMP_TAIL_ROW = {"w": "36u", "l": "1u", "ng": "18"}
CML_TAIL_ROW = {"w": "40u", "l": "1u", "ng": "20"}
SINK = {"w": "40u", "l": "1u", "ng": "16"}
KEEP = {"w": "5u", "l": "2u", "ng": "2"}
CML_REFERENCE = {"w": "2u", "l": "1u", "ng": "1"}
EF_REFERENCE = {"w": "2.5u", "l": "1u", "ng": "1"}
LEG_REFERENCE = {"w": "2u", "l": "2u", "ng": "1"}
LEG_ROWS = ({"w": "26u", "l": "2u", "ng": "13"}, {"w": "24u", "l": "2u", "ng": "12"})
TIE_WIDTH = 0.78

# floorplan, um
GAP = 1.5
TRACK = 1.0
TRACK_PITCH = 1.8
LEVEL = 0.6
LEVEL_PITCH = 1.4
STUB = 1.0
PAD_WIDTH = 4.0
PAD_HEIGHT = 1.8
STRIP = 2.0
PLATE_GAP = 1.0
TAB = 0.8
TAB_HEIGHT = 2.0
TIE_BAR = 0.5
LANDING = 0.6
GATE_BAR = 0.5
GATE_BUS = 0.4
GATE_RISER = 0.4
DRAIN_INSET = 0.6
STRAP_OVERHANG = 0.2
SUPPLY_STRAP = 3.0
EDGE_STRAP = 2.0
SPLIT_X = (7.5, 19.5, 31.5)
SPLIT_WIDTH = 39.5
STAGE_X = (7.5, 19.5, 34.0, 46.0, 69.0, 81.0)
STAGE_GAP = 3.5
LEVEL_GAP = 0.7
DROP_OFFSET = 5.0
AMP_TAIL_X = 7.5
AMP_RISER_X = 13.5
CML_TAIL_X = 35.0
CML_RISER_X = 38.5
REFERENCE_GAP = 1.6
SINK_X = 65.5
KEEP_GAP = 2.4
PULL_UP_X = 8.0
TERMINATION_X = 20.0
COUPLING_X = 1.4
LO_IN_X = 12.0
LEG_X = -95.0
LEG_DRAIN_X = -67.0
LEG_GATE_X = -96.5
PORT_WIDTH = 6.0
BIAS_CAP_X = 58.0
LEG_RESISTOR_X = 92.0
EDGE_X = 101.0
RING_INSET = 2.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lo_buffer_iq")
canvas = top
variants = {}


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / GRID) * GRID


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    canvas.shapes(layer(spec)).insert(box)
    return box


def bar(spec, x, y1, y2, width):
    return rect(spec, x - width / 2, y1, x + width / 2, y2)


def row(spec, y, x1, x2, width):
    return rect(spec, x1, y - width / 2, x2, y + width / 2)


def label(metal, text, box):
    canvas.shapes(layer(TEXT[metal])).insert(db.DText(text, box.center().x, box.center().y))


def variant(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def extent(name, params, spec):
    return db.Region(variant(name, params).begin_shapes_rec(layer(spec))).bbox().to_dtype(layout.dbu)


def place(name, params, x, y, rotation=0, mirror=False):
    cell = variant(name, params)
    trans = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
    canvas.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(device, spec):
    cell, trans = device
    region = db.Region(cell.begin_shapes_rec(layer(spec)))
    boxes = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.center().y, box.center().x))


def cut_array(spec, box, size=VIA_SIZE, space=VIA_SPACE, margin=METAL_OVER_VIA):
    pitch = size + space
    columns = max(1, int((box.width() - 2 * margin + space) // pitch))
    rows = max(1, int((box.height() - 2 * margin + space) // pitch))
    x0 = snap(box.center().x - (columns * pitch - space) / 2)
    y0 = snap(box.center().y - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via_stack(box, low, high):
    for metal in range(low, high + 1):
        rect(METAL[metal], box.left, box.bottom, box.right, box.top)
    for metal in range(low, high):
        if metal == 5:
            cut_array(VIA[5], box, TOP_VIA_SIZE, TOP_VIA_SPACE, TOP_METAL_OVER_VIA)
        else:
            cut_array(VIA[metal], box)


def crossing(a, b):
    left, bottom, right, top = max(a.left, b.left), max(a.bottom, b.bottom), min(a.right, b.right), min(a.top, b.top)
    if left >= right or bottom >= top:
        raise ValueError(f"{a} and {b} do not overlap")
    return db.DBox(left, bottom, right, top)


def mirrored(draw, mirror, *args):
    """Draw a part in a cell of its own, then flatten it into the top cell, mirrored about x = 0 if asked."""
    global canvas
    part = layout.create_cell("part")
    canvas = part
    result = draw(*args)
    canvas = top
    trans = db.DCplxTrans(1, 180, True, 0, 0) if mirror else db.DCplxTrans()
    top.insert(db.DCellInstArray(part.cell_index(), trans)).flatten(1)
    layout.delete_cell(part.cell_index())
    return result


# device helpers

def npn(x, y, params):
    """One npn13G2 centred on x, emitter row on y, with its terminal shapes."""
    outline = variant("npn13G2", params).dbbox()
    device = place("npn13G2", params, x - outline.center().x, y)
    base, collector = shapes_of(device, PIN[1])
    emitter = shapes_of(device, PIN[2])[0]
    return {"c": collector, "b": base, "e": emitter,
            "box": outline.moved(db.DVector(x - outline.center().x, y))}


def resistor(params, x, y):
    """One rppd centred on x with its body starting at y, and its two terminals."""
    body = extent("rppd", params, GATPOLY)
    device = place("rppd", params, x - body.center().x, y)
    bottom, top_terminal = shapes_of(device, PIN[1])
    return {"bottom": bottom, "top": top_terminal,
            "box": variant("rppd", params).dbbox().moved(db.DVector(x - body.center().x, y))}


def capacitor(params, x, y):
    """One cmim with its MIM centred on x and starting at y: top plate, bottom plate and MIM."""
    dielectric = extent("cmim", params, MIM)
    device = place("cmim", params, x - dielectric.center().x, y - dielectric.bottom)
    return {"top": shapes_of(device, METAL[6])[0], "bottom": shapes_of(device, METAL[5])[0],
            "mim": shapes_of(device, MIM)[0]}


def terminal_pad(terminal, x, upward, high, low=1):
    """Metal1 widened from a resistor terminal into a pad, stacked up to metal high."""
    if upward:
        stack = db.DBox(x - PAD_WIDTH / 2, terminal.top, x + PAD_WIDTH / 2, terminal.top + PAD_HEIGHT)
    else:
        stack = db.DBox(x - PAD_WIDTH / 2, terminal.bottom - PAD_HEIGHT, x + PAD_WIDTH / 2, terminal.bottom)
    rect(METAL[1], stack.left, min(stack.bottom, terminal.bottom), stack.right, max(stack.top, terminal.top))
    via_stack(stack, low, high)
    return stack


def base_landing(device):
    """Metal1 below an npn's base bar, with a Via1, where a Metal2 wire lands."""
    base = device["b"]
    pad = bar(METAL[1], base.center().x, base.bottom - LANDING - VIA_PAD, base.top, STUB)
    landing = db.DBox(pad.left, pad.bottom, pad.right, pad.bottom + VIA_PAD + 0.1)
    cut_array(VIA[1], landing)
    return landing


def collector_landing(device):
    """Metal1 above an npn's collector bar, with a Via1, where a Metal2 wire leaves."""
    collector = device["c"]
    pad = bar(METAL[1], collector.center().x, collector.bottom, collector.top + LANDING + VIA_PAD, STUB)
    landing = db.DBox(pad.left, pad.top - VIA_PAD - 0.1, pad.right, pad.top)
    cut_array(VIA[1], landing)
    return landing


def facing_rows(params, x, y, lower_y, upper_y, diode=False):
    """Two rows of one nmosHV facing each other across one poly gate bar.

    Sources go out to the vss buses at lower_y and upper_y; without diode, each row's drains join a
    Metal2 strap over the row, with diode they join the gate bus.
    """
    outline = extent("nmosHV", params, ACTIV)
    bar_bottom = y + outline.height() + GATE_EXTENSION
    bar_middle = bar_bottom + GATE_BAR / 2
    y_upper = bar_bottom + GATE_BAR + GATE_EXTENSION
    rows = [place("nmosHV", params, x - outline.left, y - outline.bottom),
            place("nmosHV", params, x - outline.left, y_upper + outline.height() + outline.bottom, mirror=True)]

    gates = shapes_of(rows[0], GATPOLY)
    left, right = gates[0].left, gates[-1].right
    rect(GATPOLY, left, bar_bottom, right, bar_bottom + GATE_BAR)
    gate_bus = row(METAL[1], bar_middle, left, right, GATE_BUS)
    for gate in gates:
        bar(CONT, gate.center().x, bar_middle - CONT_SIZE / 2, bar_middle + CONT_SIZE / 2, CONT_SIZE)

    straps = []
    for device, active_bottom, bus_y in ((rows[0], y, lower_y), (rows[1], y_upper, upper_y)):
        drain_bottom = active_bottom + DRAIN_INSET
        drain_top = active_bottom + outline.height() - DRAIN_INSET
        strips = sorted((s for s in shapes_of(device, METAL[1]) if s.height() >= outline.height() - 0.01),
                        key=lambda s: s.left)
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                rect(METAL[1], strip.left, min(strip.bottom, bus_y), strip.right, max(strip.top, bus_y))
            elif diode:
                rect(METAL[1], strip.left, min(strip.bottom, gate_bus.bottom), strip.right,
                     max(strip.top, gate_bus.top))
                rect(METAL[1], min(strip.left, gate_bus.left), gate_bus.bottom, max(strip.right, gate_bus.right),
                     gate_bus.top)
            else:
                cut_array(VIA[1], bar(METAL[1], strip.center().x, drain_bottom, drain_top, VIA_PAD))
        if not diode:
            straps.append(rect(METAL[2], strips[0].left - STRAP_OVERHANG, drain_bottom,
                               strips[-1].right + STRAP_OVERHANG, drain_top))
    return {"gate": gate_bus, "straps": straps, "left": x, "right": x + outline.width(),
            "top": y_upper + outline.height()}


def band_height(params):
    return 2 * extent("nmosHV", params, ACTIV).height() + 2 * GATE_EXTENSION + GATE_BAR


def gate_riser(block, x, track):
    """Gate bus out to x, then up on Metal2 to its bias track."""
    gate = block["gate"]
    bus = rect(METAL[1], min(gate.left, x - GATE_RISER / 2), gate.bottom, max(gate.right, x + GATE_RISER / 2), gate.top)
    riser = bar(METAL[2], x, bus.bottom, track.top, GATE_RISER + 0.1)
    cut_array(VIA[1], crossing(riser, bus))
    cut_array(VIA[2], crossing(riser, track))


def ties_under(bus):
    place("ptap1", {"w": f"{bus.width():.2f}u", "l": f"{TIE_WIDTH}u"}, bus.left, bus.center().y - TIE_WIDTH / 2)


# split network

def split_half(nets, base):
    """One side of the RC-CR split, its two columns beside the axis and a dummy column outside.

    Each column stacks the split's resistor, its capacitor, the branch resistor and the branch
    capacitor; their common nodes run up a TopMetal1 strip through the capacitors' top plates.
    """
    tracks = {name: row(METAL[3], base + index * TRACK_PITCH + TRACK / 2, 0, SPLIT_WIDTH, TRACK)
              for index, name in enumerate(("lo_bias", "split_n", "split_p"))}
    outputs, stripes = {}, []
    for side, x in zip(("p", "n", None), SPLIT_X):
        series_net = nets["series"][side] if side else "lo_bias"
        shunt_net = nets["shunt"][side] if side else "lo_bias"

        # split resistor
        first = resistor(SERIES, x, tracks["split_p"].top + GAP + RESISTOR_HEAD)
        stub = bar(METAL[2], x, base, first["bottom"].top, STUB)
        cut_array(VIA[1], crossing(stub, first["bottom"]))
        cut_array(VIA[2], crossing(stub, tracks[series_net]))
        node = terminal_pad(first["top"], x, True, 6)

        # split capacitor
        plate = capacitor(SPLIT_CAP, x, node.top + PLATE_GAP + PLATE_OVER_MIM)["bottom"]
        tab = rect(METAL[5], plate.right, plate.bottom, plate.right + TAB, plate.bottom + TAB_HEIGHT)
        stripe = rect(METAL[4], tab.left, base, tab.right, tab.top)
        cut_array(VIA[4], tab)
        cut_array(VIA[3], crossing(stripe, tracks[shunt_net]))

        # branch resistor
        second = resistor(BRANCH, x, plate.top + PLATE_GAP + PAD_HEIGHT + RESISTOR_HEAD)
        lower = terminal_pad(second["bottom"], x, False, 6)
        strip = bar(METAL[6], x, node.bottom, lower.top, STRIP)
        branch = terminal_pad(second["top"], x, True, 6)

        # branch capacitor
        plate = capacitor(BRANCH_CAP, x, branch.top + PLATE_GAP + PLATE_OVER_MIM)["bottom"]
        tab = rect(METAL[5], plate.right, plate.top - TAB_HEIGHT, plate.right + TAB, plate.top)
        cut_array(VIA[4], tab)
        stripes.append(tab)
        output = db.DBox(x - PAD_WIDTH / 2, plate.top + PLATE_GAP, x + PAD_WIDTH / 2,
                         plate.top + PLATE_GAP + PAD_HEIGHT)
        via_stack(output, 2, 6)
        upper_strip = bar(METAL[6], x, branch.bottom, output.top, STRIP)
        outputs[side] = output

        if side:
            label(6, nets["node"][side], crossing(strip, node))
            label(6, nets["branch"][side], crossing(upper_strip, branch))
        else:
            # The dummy resistors are shorted by a Metal1 bar, so the whole column sits on lo_bias and LVS drops it.
            for part in (first, second):
                rect(METAL[1], x + PAD_WIDTH / 2 - TIE_BAR, part["bottom"].bottom, x + PAD_WIDTH / 2,
                     part["top"].top)

    top_track = row(METAL[4], outputs["p"].top + GAP + TRACK / 2, 0, SPLIT_WIDTH, TRACK)
    for tab in stripes:
        rect(METAL[4], tab.left, tab.bottom, tab.right, top_track.top)
    return {"outputs": outputs, "tracks": tracks, "top": top_track.top}


# channel

def channel(nets, inputs, y):
    """Two CML stages and two followers of one channel, their sinks, pull-ups and keep-alive sinks.

    Columns run outwards from the axis: the first stage over the split's outputs, the limiting stage,
    then the followers. Each stage's collector node reaches the next stage's base two columns out,
    on its own Metal3 level above the devices.
    """
    stages = [(UNIT, "amp_n", AMP_LOAD), (UNIT, "amp_p", AMP_LOAD), (UNIT, "cml_p", CML_LOAD),
              (UNIT, "cml_n", CML_LOAD), (FOLLOWER, None, None), (FOLLOWER, None, None)]
    devices = [npn(x, y, params) for x, (params, _, _) in zip(STAGE_X, stages)]

    # inputs from the split
    for device, side in zip(devices, ("p", "n")):
        landing = base_landing(device)
        bar(METAL[2], landing.center().x, inputs[side].bottom, landing.top, STUB)

    # emitter risers
    risers = {}
    for name, pair, x in (("amp_tail", devices[0:2], AMP_RISER_X), ("cml_tail", devices[2:4], CML_RISER_X)):
        join = rect(METAL[2], pair[0]["e"].right, pair[0]["e"].bottom, pair[1]["e"].left, pair[0]["e"].top)
        label(2, nets[name], join)
        risers[name] = db.DBox(x - STUB / 2, join.center().y - STUB / 2, x + STUB / 2, join.center().y + STUB / 2)
        via_stack(risers[name], 2, 4)
    for name, device in (("out_p", devices[4]), ("out_n", devices[5])):
        emitter = device["e"]
        x = emitter.center().x
        risers[name] = db.DBox(x - STUB / 2, emitter.bottom, x + STUB / 2, emitter.top)
        via_stack(risers[name], 2, 4)

    # collectors, loads and levels
    level_bottom = max(d["box"].top for d in devices) + LEVEL_GAP
    load_y = level_bottom + 4 * LEVEL_PITCH + GAP
    loads = []
    for index, (device, (params, node, load_params)) in enumerate(zip(devices[:4], stages)):
        x = STAGE_X[index]
        landing = collector_landing(device)
        load = resistor(load_params, x, load_y + RESISTOR_HEAD)
        loads.append(load)
        riser = bar(METAL[2], x, landing.bottom, load["bottom"].top, STUB)
        cut_array(VIA[1], crossing(riser, load["bottom"]))

        drop_x = STAGE_X[index + 2] - DROP_OFFSET
        level = row(METAL[3], level_bottom + index * LEVEL_PITCH + LEVEL / 2, x - STUB / 2, drop_x + LEVEL / 2, LEVEL)
        cut_array(VIA[2], crossing(riser, level))
        label(3, nets[node], level)
        base = base_landing(devices[index + 2])
        bar(METAL[3], drop_x, base.bottom, level.top, LEVEL)
        foot = rect(METAL[2], drop_x - LEVEL / 2, base.bottom, base.right, base.top)
        cut_array(VIA[2], db.DBox(drop_x - LEVEL / 2, foot.bottom, drop_x + LEVEL / 2, foot.top))

    # vdda bus
    vdda = rect(METAL[2], 0, max(load["top"].top for load in loads) + GAP,
                EDGE_X, max(load["top"].top for load in loads) + GAP + SUPPLY_STRAP)
    label(2, "vdda", db.DBox(EDGE_X - 1, vdda.bottom, EDGE_X, vdda.top))
    for load in loads:
        terminal = load["top"]
        lead = rect(METAL[1], terminal.left, terminal.bottom, terminal.right, vdda.top)
        cut_array(VIA[1], crossing(lead, vdda))
    for device in devices[4:]:
        landing = collector_landing(device)
        bar(METAL[2], landing.center().x, landing.bottom, vdda.top, STUB)

    # sink band
    lower_bus = rect(METAL[1], 0, vdda.top + GAP, EDGE_X, vdda.top + GAP + SUPPLY_STRAP)
    rows_y = lower_bus.top + GAP
    upper_y = rows_y + max(band_height(p) for p in (AMP_TAIL_ROW, CML_TAIL_ROW, SINK, KEEP)) + GAP
    upper_bus = rect(METAL[1], 0, upper_y, EDGE_X, upper_y + SUPPLY_STRAP)
    for bus in (lower_bus, upper_bus):
        place("ptap1", {"w": f"{EDGE_X - TIE_WIDTH - 2 * GAP:.2f}u", "l": f"{TIE_WIDTH}u"},
              GAP / 2, bus.center().y - TIE_WIDTH / 2)
    blocks = {
        "amp_tail": facing_rows(AMP_TAIL_ROW, AMP_TAIL_X, rows_y, lower_bus.top, upper_bus.bottom),
        "cml_tail": facing_rows(CML_TAIL_ROW, CML_TAIL_X, rows_y, lower_bus.top, upper_bus.bottom),
        "sink": facing_rows(SINK, SINK_X, rows_y, lower_bus.top, upper_bus.bottom),
    }
    blocks["keep"] = facing_rows(KEEP, blocks["sink"]["right"] + KEEP_GAP, rows_y, lower_bus.top, upper_bus.bottom)
    for lower, upper in zip(blocks["sink"]["straps"], blocks["keep"]["straps"]):
        rect(METAL[2], lower.right, upper.bottom, upper.left, upper.top)
    rect(THICK_OXIDE, 0, rows_y - THICK_OXIDE_MARGIN, blocks["keep"]["right"] + THICK_OXIDE_MARGIN,
         max(b["top"] for b in blocks.values()) + THICK_OXIDE_MARGIN)

    # risers to the sink straps
    landings = (("amp_tail", blocks["amp_tail"]["straps"]), ("cml_tail", blocks["cml_tail"]["straps"]),
                ("out_p", blocks["sink"]["straps"][:1]), ("out_n", blocks["sink"]["straps"][1:]))
    for name, straps in landings:
        riser = risers[name]
        for strap in straps:
            via_stack(db.DBox(riser.left, strap.bottom, riser.right, strap.top), 2, 4)
        bar(METAL[4], riser.center().x, riser.bottom, straps[-1].top, STUB)

    # bias tracks
    tracks = {}
    for index, name in enumerate(("cml_bias", "ef_bias", "leg_bias")):
        tracks[name] = row(METAL[3], upper_bus.top + GAP + index * TRACK_PITCH + TRACK / 2, 0, EDGE_X, TRACK)
        label(3, name, db.DBox(EDGE_X - 1, tracks[name].bottom, EDGE_X, tracks[name].top))
    gate_riser(blocks["amp_tail"], AMP_TAIL_X - 1, tracks["cml_bias"])
    gate_riser(blocks["cml_tail"], CML_TAIL_X - 1, tracks["cml_bias"])
    gate_riser(blocks["sink"], SINK_X - 1, tracks["ef_bias"])
    gate_riser(blocks["keep"], blocks["keep"]["right"] + 1, tracks["leg_bias"])

    # pull-ups
    body = extent("rppd", PULL_UP, GATPOLY)
    y_pull = tracks["leg_bias"].top + GAP + PAD_HEIGHT / 2
    for index, name in enumerate(("out_p", "out_n")):
        yc = y_pull + index * (PAD_HEIGHT + GAP)
        device = place("rppd", PULL_UP, PULL_UP_X + body.top, yc - body.width() / 2, rotation=90)
        inner, outer = sorted(shapes_of(device, PIN[1]), key=lambda box: box.left)
        supply = db.DBox(inner.right - PAD_WIDTH / 2, yc - PAD_HEIGHT / 2, inner.right, yc + PAD_HEIGHT / 2)
        rect(METAL[1], supply.left, supply.bottom, inner.right, supply.top)
        via_stack(supply, 1, 4)
        end = db.DBox(outer.left, yc - PAD_HEIGHT / 2, outer.left + PAD_WIDTH / 2, yc + PAD_HEIGHT / 2)
        via_stack(end, 1, 3)
        riser = risers[name]
        jog = row(METAL[3], yc, riser.left, end.right, PAD_HEIGHT)
        via_stack(db.DBox(riser.left, jog.bottom, riser.right, jog.top), 3, 4)
    foot = db.DBox(supply.left, vdda.bottom, supply.right, vdda.top)
    via_stack(foot, 2, 4)
    rect(METAL[4], supply.left, vdda.bottom, supply.right, supply.top)

    # output ports
    edge = supply.top + RING_INSET + TIE_WIDTH
    for name in ("out_p", "out_n"):
        riser = risers[name]
        port = rect(METAL[4], riser.left, riser.bottom, riser.right, edge)
        label(4, nets[name], db.DBox(port.left, edge - 1, port.right, edge))
    return {"edge": edge, "rows_y": rows_y, "buses": (lower_bus, upper_bus), "tracks": tracks, "vdda": vdda}


# LO input and low-pass

def lo_input(nets, top_plate, bias_bus):
    """One side of the LO input: coupling capacitor, termination and the two low-pass resistors.

    The p side reaches the low-pass capacitors' top plates, the n side their bottom plates; both
    return the pads where the axis capacitors are joined.
    """
    dielectric = extent("cmim", COUPLING, MIM)
    cap = capacitor(COUPLING, COUPLING_X + PLATE_OVER_MIM + dielectric.width() / 2,
                    TIE_WIDTH + RING_INSET + PLATE_OVER_MIM)
    port = bar(METAL[6], cap["top"].center().x, 0, cap["top"].bottom + STRIP, PORT_WIDTH)
    label(6, nets["lo"], db.DBox(port.left, 0, port.right, 1))
    plate = cap["bottom"]

    high = 6 if top_plate else 5
    y_pole = bias_bus.top + GAP + PAD_HEIGHT + RESISTOR_HEAD
    first = resistor(POLE1, LO_IN_X, y_pole)
    lo_in = terminal_pad(first["bottom"], LO_IN_X, False, 5)
    rect(METAL[5], lo_in.left, plate.top - TAB, lo_in.right, lo_in.top)
    label(1, nets["lo_in"], lo_in)
    termination = resistor(TERMINATION, TERMINATION_X, y_pole)
    rect(METAL[1], lo_in.left, lo_in.bottom, termination["bottom"].right, termination["bottom"].top)
    return_pad = terminal_pad(termination["top"], TERMINATION_X, True, 4)
    bar(METAL[4], TERMINATION_X, bias_bus.bottom, return_pad.top, PAD_WIDTH)

    first_pole = terminal_pad(first["top"], LO_IN_X, True, high)
    second = resistor(POLE2, LO_IN_X, first_pole.top + RESISTOR_HEAD)
    plate1 = extent("cmim", POLE1_CAP, METAL[5])
    plate2 = extent("cmim", POLE2_CAP, METAL[5])
    split_y = first_pole.center().y + plate1.height() / 2 + PLATE_GAP + plate2.height() / 2
    split = db.DBox(LO_IN_X - PAD_WIDTH / 2, split_y - PAD_HEIGHT / 2,
                    LO_IN_X + PAD_WIDTH / 2, split_y + PAD_HEIGHT / 2)
    via_stack(split, 1, high)
    bar(METAL[1], LO_IN_X, second["top"].bottom, split.bottom, STUB)
    return {"poles": (first_pole, split)}


def low_pass_caps(poles):
    """The two low-pass capacitors on the axis: top plates to the p side, bottom plates to the n side."""
    plates = []
    for params, pad in zip((POLE1_CAP, POLE2_CAP), poles):
        dielectric = extent("cmim", params, MIM)
        cap = capacitor(params, 0, pad.center().y - dielectric.height() / 2)
        row(METAL[6], pad.center().y, -LO_IN_X, cap["top"].center().x, PAD_HEIGHT)
        row(METAL[5], pad.center().y, cap["bottom"].center().x, LO_IN_X, PAD_HEIGHT)
        plates.append(cap["bottom"])
    return plates[-1].top


# bias leg, references and edges

def leg(bias_bus, strap_top):
    """The lo_bias leg: 50 fingers in two pairs of facing rows at the left edge, gates up the left strap."""
    right = LEG_X + extent("nmosHV", LEG_ROWS[0], ACTIV).width() + 2 * GAP
    buses = [rect(METAL[1], -EDGE_X, TIE_WIDTH + GAP, right, TIE_WIDTH + GAP + SUPPLY_STRAP)]
    blocks = []
    for params in LEG_ROWS:
        rows_y = buses[-1].top + GAP
        upper_y = rows_y + band_height(params) + GAP
        buses.append(rect(METAL[1], -EDGE_X, upper_y, right, upper_y + SUPPLY_STRAP))
        block = facing_rows(params, LEG_X, rows_y, buses[-2].top, buses[-1].bottom)
        rect(THICK_OXIDE, LEG_X - THICK_OXIDE_MARGIN, rows_y - THICK_OXIDE_MARGIN,
             block["right"] + THICK_OXIDE_MARGIN, block["top"] + THICK_OXIDE_MARGIN)
        blocks.append(block)
    for bus in buses:
        ties_under(db.DBox(-EDGE_X + TIE_WIDTH + GAP, bus.bottom, right, bus.top))

    # drains to lo_bias
    straps = [strap for block in blocks for strap in block["straps"]]
    joiner = bar(METAL[3], LEG_DRAIN_X, straps[0].bottom, straps[-1].top, STUB)
    for strap in straps:
        cut_array(VIA[2], crossing(joiner, strap))
    via_stack(db.DBox(joiner.left, straps[-1].bottom, joiner.right, straps[-1].top), 3, 4)
    bar(METAL[4], LEG_DRAIN_X, straps[-1].bottom, bias_bus.top, STUB)

    # gates up the left edge
    x = LEG_GATE_X
    buses = [rect(METAL[1], x - GATE_RISER / 2, b["gate"].bottom, b["gate"].right, b["gate"].top) for b in blocks]
    gates = bar(METAL[2], x, buses[0].bottom, buses[1].top + 2 * GAP, GATE_RISER + 0.1)
    for bus in buses:
        cut_array(VIA[1], crossing(gates, bus))
    foot = db.DBox(x - EDGE_STRAP / 2, gates.top - EDGE_STRAP, x + EDGE_STRAP / 2, gates.top)
    rect(METAL[2], foot.left, foot.bottom, foot.right, foot.top)
    via_stack(foot, 2, 5)
    rect(METAL[5], foot.left, foot.bottom, foot.right, strap_top.top)
    via_stack(db.DBox(foot.left, strap_top.bottom, foot.right, strap_top.top), 3, 5)


def bias_side(bias_bus, vdda):
    """Decoupling capacitor and the leg resistor at the right edge, the resistor fed down a vdda strap."""
    dielectric = extent("cmim", BIAS_CAP, MIM)
    cap = capacitor(BIAS_CAP, BIAS_CAP_X + dielectric.width() / 2, TIE_WIDTH + RING_INSET + PLATE_OVER_MIM)
    plate = cap["bottom"]
    tab = rect(METAL[5], plate.left + PORT_WIDTH / 2, 0, plate.left + PORT_WIDTH, plate.bottom)
    via_stack(db.DBox(tab.left, 0, tab.right, TIE_WIDTH), 1, 5)
    x = cap["top"].center().x
    pad = db.DBox(x - PORT_WIDTH / 2, bias_bus.bottom, x + PORT_WIDTH / 2, bias_bus.bottom + PAD_HEIGHT)
    via_stack(pad, 4, 6)
    bar(METAL[6], x, cap["top"].center().y, pad.top, PORT_WIDTH)

    length = extent("rppd", LEG, GATPOLY).height() - 2 * RESISTOR_HEAD
    leg_resistor = resistor(LEG, LEG_RESISTOR_X, bias_bus.bottom - GAP - PAD_HEIGHT - RESISTOR_HEAD - length)
    return_pad = terminal_pad(leg_resistor["top"], LEG_RESISTOR_X, True, 4)
    bar(METAL[4], LEG_RESISTOR_X, return_pad.bottom, bias_bus.top, PAD_WIDTH)
    supply = terminal_pad(leg_resistor["bottom"], LEG_RESISTOR_X, False, 5)
    strap = bar(METAL[5], LEG_RESISTOR_X, supply.bottom, vdda.top, EDGE_STRAP)
    via_stack(db.DBox(strap.left, vdda.bottom, strap.right, vdda.top), 2, 5)


def references(rows_y, buses, tracks):
    """The three mirror references on the axis, diode connected, gates up to their bias tracks."""
    params = (CML_REFERENCE, EF_REFERENCE, LEG_REFERENCE)
    widths = [extent("nmosHV", p, ACTIV).width() for p in params]
    tracks = {name: db.DBox(-EDGE_X, track.bottom, EDGE_X, track.top) for name, track in tracks.items()}
    x = -(sum(widths) + 2 * REFERENCE_GAP) / 2
    for p, width, name in zip(params, widths, ("cml_bias", "ef_bias", "leg_bias")):
        block = facing_rows(p, x, rows_y, buses[0].top, buses[1].bottom, diode=True)
        riser_x = x + width + REFERENCE_GAP / 2 if name == "leg_bias" else x - REFERENCE_GAP / 2
        gate_riser(block, riser_x, tracks[name])
        x += width + REFERENCE_GAP


def ring(left, bottom, right, top_edge):
    """Substrate tie bars along the edge, their Metal1 joined into one vss ring."""
    width = right - left
    height = top_edge - bottom - 2 * (TIE_WIDTH + GAP)
    for y in (bottom, top_edge - TIE_WIDTH):
        place("ptap1", {"w": f"{width:.2f}u", "l": f"{TIE_WIDTH}u"}, left, y)
    for x in (left + TIE_WIDTH, right):
        place("ptap1", {"w": f"{height:.2f}u", "l": f"{TIE_WIDTH}u"}, x, bottom + TIE_WIDTH + GAP, 90)
    frame = [rect(METAL[1], left, bottom, right, bottom + TIE_WIDTH),
             rect(METAL[1], left, top_edge - TIE_WIDTH, right, top_edge),
             rect(METAL[1], left, bottom, left + TIE_WIDTH, top_edge),
             rect(METAL[1], right - TIE_WIDTH, bottom, right, top_edge)]
    label(1, "vss", frame[0])


# The Q channel is drawn as the I channel's mirror image, so its p and n nets swap after the split.
I_SPLIT = {"series": {"p": "split_p", "n": "split_n"}, "shunt": {"p": "lo_bias", "n": "lo_bias"},
           "node": {"p": "i_p", "n": "i_n"}, "branch": {"p": "ib_p", "n": "ib_n"}}
Q_SPLIT = {"series": {"p": "lo_bias", "n": "lo_bias"}, "shunt": {"p": "split_p", "n": "split_n"},
           "node": {"p": "q_p", "n": "q_n"}, "branch": {"p": "qb_p", "n": "qb_n"}}
I_CHANNEL = {"amp_p": "amp_i_p", "amp_n": "amp_i_n", "cml_p": "cml_i_p", "cml_n": "cml_i_n",
             "out_p": "lobi_p", "out_n": "lobi_n", "amp_tail": "amp_i_tail", "cml_tail": "cml_i_tail"}
Q_CHANNEL = {"amp_p": "amp_q_n", "amp_n": "amp_q_p", "cml_p": "cml_q_n", "cml_n": "cml_q_p",
             "out_p": "lobq_n", "out_n": "lobq_p", "amp_tail": "amp_q_tail", "cml_tail": "cml_q_tail"}

# floorplan, from the LO input up
coupling_top = TIE_WIDTH + RING_INSET + 2 * PLATE_OVER_MIM + float(COUPLING["l"].rstrip("u"))
bias_bus = row(METAL[4], coupling_top + GAP + TRACK / 2, LEG_DRAIN_X - STUB / 2, LEG_RESISTOR_X + PAD_WIDTH / 2, TRACK)
label(4, "lo_bias", bias_bus)
sides = {"p": mirrored(lo_input, True, {"lo": "lo_p", "lo_in": "lo_in_p"}, True, bias_bus),
         "n": mirrored(lo_input, False, {"lo": "lo_n", "lo_in": "lo_in_n"}, False, bias_bus)}
split_base = low_pass_caps(sides["p"]["poles"]) + GAP

halves = {"i": mirrored(split_half, True, I_SPLIT, split_base),
          "q": mirrored(split_half, False, Q_SPLIT, split_base)}
tracks = {name: db.DBox(-track.right, track.bottom, track.right, track.top)
          for name, track in halves["q"]["tracks"].items()}
for side, x in (("p", -LO_IN_X), ("n", LO_IN_X)):
    pad = sides[side]["poles"][1]
    riser = bar(METAL[2], x, pad.bottom, tracks[f"split_{side}"].top, STUB)
    cut_array(VIA[2], crossing(riser, tracks[f"split_{side}"]))
    label(3, f"split_{side}", db.DBox(-1, tracks[f"split_{side}"].bottom, 1, tracks[f"split_{side}"].top))

stage_y = halves["q"]["top"] + GAP + STAGE_GAP
parts = {"i": mirrored(channel, True, I_CHANNEL, halves["i"]["outputs"], stage_y),
         "q": mirrored(channel, False, Q_CHANNEL, halves["q"]["outputs"], stage_y)}
band = parts["q"]
references(band["rows_y"], band["buses"], band["tracks"])

# The split's two lo_bias tracks are fed only up this strap, so the I capacitors' and the Q resistors'
# returns meet on the axis.
axis = bar(METAL[4], 0, bias_bus.bottom, halves["q"]["top"], STRIP)
cut_array(VIA[3], crossing(axis, tracks["lo_bias"]))

leg(bias_bus, band["tracks"]["leg_bias"])
bias_side(bias_bus, band["vdda"])
ring(-EDGE_X, 0, EDGE_X, band["edge"])

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
