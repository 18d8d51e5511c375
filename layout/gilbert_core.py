"""Floorplan of the Gilbert core, drawn from the kit's PCells."""

from pathlib import Path

import kit_pcells  # noqa: F401  loads the kit's PCell library, which klayout.db then finds
import klayout.db as db

OUTPUT = Path("build/layout/gilbert_core.gds")

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
THICK_OXIDE = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

# rules, um
GRID = 0.005
CONT_SIZE = 0.16
POLY_OVER_CONT = 0.07
GATE_EXTENSION = 0.18
VIA_SIZE = 0.19
VIA_SPACE = 0.29
METAL_OVER_VIA = 0.05
VIA_PAD = VIA_SIZE + 2 * METAL_OVER_VIA
THICK_OXIDE_OVER_ACTIV = 0.34

# devices
QUAD_NPN = {"Nx": 4}
RF_UNIT = {"Nx": 1}
LOAD = {"w": "4u", "l": "8.2u"}
EMITTER_RESISTOR = {"w": "2.5u", "l": "0.8u"}
TAIL_QUARTER = {"w": "100u", "l": "1u", "ng": "20"}
REFERENCE_FINGER = {"w": "5u", "l": "1u", "ng": "1"}
TIE_WIDTH = 0.78

# floorplan, um
GAP = 1.5
DEVICE_GAP = 2.0
RING_MARGIN = 2.0
IF_STRAP = 2.0
TAIL_STRAP = 4.0
COL_STRAP = 1.5
SUPPLY_STRAP = 3.0
GATE_BAR = 0.5
GATE_BUS = 0.4
DRAIN_INSET = 0.6
STRAP_OVERHANG = 0.2
LANDING = 2.4
COLLECTOR_LANDING = 1.1
QUAD_X = 12.0
COL_X = 4.0
RISER_OFFSET = 2.5
RF_PITCH = 7.5
RF_ORDER = "pnnppnnp"
STUB = 0.6
STUB_X = 2.2
TRACK = 0.6
LOAD_X = 5.0
INNER_TIE_X = 20.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gilbert_core")
variants = {}


def layer(spec):
    return layout.layer(*spec)


def snap(value):
    return round(value / GRID) * GRID


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(spec)).insert(box)
    return box


def bar(spec, x, y1, y2, width):
    return rect(spec, x - width / 2, y1, x + width / 2, y2)


def label(metal, text, box):
    top.shapes(layer(TEXT[metal])).insert(db.DText(text, box.center().x, box.center().y))


def variant(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def extent(name, params, spec):
    return db.Region(variant(name, params).begin_shapes_rec(layer(spec))).bbox().to_dtype(layout.dbu)


def place(name, params, x, y, rotation=0, mirror=False):
    cell = variant(name, params)
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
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
        cut_array(VIA[metal], box)


def npn(x, y, params=QUAD_NPN):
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


def tail(y):
    """80-finger tail as two mirrored rows of 20 + 1 + 20 fingers, the reference fingers in the middle.

    The rows face each other across one poly bar, which joins every gate, and each row's sources go
    out to its own vss bus.
    """
    quarter = extent("nmosHV", TAIL_QUARTER, ACTIV)
    finger = extent("nmosHV", REFERENCE_FINGER, ACTIV)
    x_reference = -finger.width() / 2
    x_left = x_reference - DEVICE_GAP - quarter.width()
    x_right = -x_left
    columns = ((TAIL_QUARTER, x_left), (REFERENCE_FINGER, x_reference), (TAIL_QUARTER, -x_reference + DEVICE_GAP))
    bar_bottom = y + quarter.height() + GATE_EXTENSION
    bar_middle = bar_bottom + GATE_BAR / 2
    y_upper = bar_bottom + GATE_BAR + GATE_EXTENSION
    rows = [[place("nmosHV", params, x, y) for params, x in columns],
            [place("nmosHV", params, x, y_upper + quarter.height(), mirror=True) for params, x in columns]]

    # gates
    gates = [gate for device in rows[0] for gate in shapes_of(device, GATPOLY)]
    rect(GATPOLY, gates[0].left, bar_bottom, gates[-1].right, bar_bottom + GATE_BAR)
    gate_bus = rect(METAL[1], gates[0].left, bar_middle - GATE_BUS / 2, gates[-1].right, bar_middle + GATE_BUS / 2)
    for gate in gates:
        x = gate.center().x
        rect(CONT, x - CONT_SIZE / 2, bar_middle - CONT_SIZE / 2, x + CONT_SIZE / 2, bar_middle + CONT_SIZE / 2)
    oxide_bottom = y - GATE_EXTENSION - THICK_OXIDE_OVER_ACTIV
    oxide_top = y_upper + quarter.height() + GATE_EXTENSION + THICK_OXIDE_OVER_ACTIV
    rect(THICK_OXIDE, x_left - THICK_OXIDE_OVER_ACTIV, oxide_bottom, x_right + THICK_OXIDE_OVER_ACTIV, oxide_top)
    label(1, "tail_bias", gate_bus)

    # sources out to the vss buses, drains through Metal2 to a tail strap on Metal3 over each row
    buses = (rect(METAL[1], x_left, y - GAP - SUPPLY_STRAP, x_right, y - GAP),
             rect(METAL[1], x_left, y_upper + quarter.height() + GAP, x_right,
                  y_upper + quarter.height() + GAP + SUPPLY_STRAP))
    straps = []
    for row, bus, active_bottom in zip(rows, buses, (y, y_upper)):
        drain_bottom = active_bottom + DRAIN_INSET
        drain_top = active_bottom + quarter.height() - DRAIN_INSET
        for device in row:
            strips = sorted((s for s in shapes_of(device, METAL[1]) if s.height() >= quarter.height()),
                            key=lambda s: s.left)
            for index, strip in enumerate(strips):
                if index % 2 == 0:
                    rect(METAL[1], strip.left, min(strip.bottom, bus.top), strip.right, max(strip.top, bus.bottom))
                elif device is row[1]:
                    rect(METAL[1], strip.left, min(strip.bottom, gate_bus.bottom), strip.right,
                         max(strip.top, gate_bus.top))
                else:
                    cut_array(VIA[1], bar(METAL[1], strip.center().x, drain_bottom, drain_top, VIA_PAD))
            if device is row[1]:
                continue
            for strip in strips[::2]:
                cut_array(VIA[2], db.DBox(strip.center().x - VIA_PAD / 2, drain_bottom,
                                          strip.center().x + VIA_PAD / 2, drain_top))
            rect(METAL[2], strips[0].left - STRAP_OVERHANG, drain_bottom, strips[-1].right + STRAP_OVERHANG, drain_top)
        straps.append(rect(METAL[3], x_left - STRAP_OVERHANG, drain_bottom, x_right + STRAP_OVERHANG, drain_top))

    # a substrate tie under the upper vss bus keeps the RF pair within latch-up reach
    upper = buses[1]
    place("ptap1", {"w": f"{upper.width():.2f}u", "l": f"{TIE_WIDTH}u"},
          upper.left, upper.center().y - TIE_WIDTH / 2)
    return {"strap": straps[0], "top": max(upper.top, oxide_top), "left": x_left, "right": x_right,
            "buses": buses}


def tracks(spec, sides, bottom, left, right):
    """Horizontal tracks stacked upwards from bottom, one a side in the order given."""
    stacked = {}
    for side in sides:
        stacked[side] = rect(spec, left, bottom, right, bottom + TRACK)
        bottom += TRACK + GAP
    return stacked


def rf_pair(y, tail_strap):
    """Eight unit devices in one row, p and n interleaved about the axis, each over its own resistor.

    Base tracks run on Metal1 between the row and the resistors, collector tracks on Metal3
    above the row, so each unit reaches its nets by a short stub beside its emitter.
    """
    xs = [(index - (len(RF_ORDER) - 1) / 2) * RF_PITCH for index in range(len(RF_ORDER))]
    resistors = [resistor(EMITTER_RESISTOR, x, y) for x in xs]

    # tail node
    join = rect(METAL[1], resistors[0]["bottom"].left, resistors[0]["bottom"].bottom,
                resistors[-1]["bottom"].right, resistors[0]["bottom"].top)
    landing = rect(METAL[1], -TAIL_STRAP / 2, join.bottom - LANDING, TAIL_STRAP / 2, join.top)
    via_stack(db.DBox(landing.left, landing.bottom, landing.right, join.bottom), 1, 3)
    bar(METAL[3], 0, tail_strap.top, join.bottom, TAIL_STRAP)

    # base tracks, n nearer the row
    base_tracks = tracks(METAL[1], ("p", "n"), resistors[0]["box"].top + GAP, xs[0], xs[-1] + STUB_X + STUB)
    for side, track in base_tracks.items():
        label(1, f"rfb_{side}", track)

    # units, emitters straight down on Metal2
    outline = variant("npn13G2", RF_UNIT).dbbox()
    y_device = base_tracks["n"].top + GAP - outline.bottom
    devices = [npn(x, y_device, RF_UNIT) for x in xs]
    units = {"p": 0, "n": 0}
    for side, device, terminal, x in zip(RF_ORDER, devices, resistors, xs):
        drop = bar(METAL[2], x, terminal["top"].bottom, device["e"].bottom + METAL_OVER_VIA, STUB * 2)
        cut_array(VIA[1], db.DBox(drop.left, terminal["top"].bottom, drop.right, terminal["top"].top))
        units[side] += 1
        label(2, f"em_{side}{units[side]}", drop)

    # collector tracks, p farther from the row
    collector_tracks = tracks(METAL[3], ("n", "p"), max(device["box"].top for device in devices) + GAP,
                              xs[0] - STUB_X - STUB, xs[-1])

    # stubs: base to the right on Metal1 and down on Metal2, collector to the left and up on Metal2
    for side, device, x in zip(RF_ORDER, devices, xs):
        base, collector = device["b"], device["c"]
        rect(METAL[1], base.left, base.bottom, x + STUB_X + STUB / 2, base.top)
        stub = bar(METAL[2], x + STUB_X, base_tracks[side].bottom, base.top, STUB)
        cut_array(VIA[1], db.DBox(stub.left, base.bottom, stub.right, base.top))
        cut_array(VIA[1], db.DBox(stub.left, base_tracks[side].bottom, stub.right, base_tracks[side].top))

        rect(METAL[1], x - STUB_X - STUB / 2, collector.bottom, collector.right, collector.top)
        stub = bar(METAL[2], x - STUB_X, collector.bottom, collector_tracks[side].top, STUB)
        cut_array(VIA[1], db.DBox(stub.left, collector.bottom, stub.right, collector.top))
        cut_array(VIA[2], db.DBox(stub.left, collector_tracks[side].bottom, stub.right, collector_tracks[side].top))
    return collector_tracks


def quad(y, rf_tracks):
    """2 x 2 common centroid: if_p on one diagonal, if_n on the other."""
    outline = variant("npn13G2", QUAD_NPN).dbbox()
    y_bottom = y - outline.bottom
    y_top = y_bottom + outline.height() + DEVICE_GAP
    devices = {
        "sw1": npn(-QUAD_X, y_top),
        "sw2": npn(-QUAD_X, y_bottom),
        "sw3": npn(QUAD_X, y_top),
        "sw4": npn(QUAD_X, y_bottom),
    }

    # LO bases, one strap a row
    for name, left, right in (("lob_p", "sw1", "sw3"), ("lob_n", "sw2", "sw4")):
        base = devices[left]["b"]
        label(1, name, rect(METAL[1], base.right, base.bottom, devices[right]["b"].left, base.top))

    # emitter pairs, equal wires from a junction halfway between the rows
    junction_y = (devices["sw1"]["e"].center().y + devices["sw2"]["e"].center().y) / 2
    for side, sign, upper, lower in (("p", -1, "sw1", "sw2"), ("n", 1, "sw3", "sw4")):
        x = sign * COL_X
        for name in (upper, lower):
            emitter = devices[name]["e"]
            inner = emitter.right if sign < 0 else emitter.left
            rect(METAL[2], inner, emitter.bottom, x - sign * COL_STRAP / 2, emitter.top)
            cut_array(VIA[2], db.DBox(x - COL_STRAP / 2, emitter.bottom, x + COL_STRAP / 2, emitter.top))
        bar(METAL[3], x, devices[lower]["e"].bottom, devices[upper]["e"].top, COL_STRAP)
        junction = db.DBox(x - COL_STRAP / 2, junction_y - COL_STRAP / 2, x + COL_STRAP / 2, junction_y + COL_STRAP / 2)
        cut_array(VIA[3], junction)
        track = rf_tracks[side]
        cut_array(VIA[3], db.DBox(x - COL_STRAP / 2, track.bottom, x + COL_STRAP / 2, track.top))
        bar(METAL[4], x, track.bottom, junction.top, COL_STRAP)

    # collectors rise on Metal3 to the IF straps; the lower row's pass over the upper row
    risers = []
    for name, net, offset in (("sw1", "if_p", -RISER_OFFSET), ("sw2", "if_n", RISER_OFFSET),
                              ("sw3", "if_n", RISER_OFFSET), ("sw4", "if_p", -RISER_OFFSET)):
        collector = devices[name]["c"]
        x = collector.center().x + offset
        landing = bar(METAL[1], x, collector.bottom, collector.top + COLLECTOR_LANDING, IF_STRAP)
        via_stack(landing, 1, 3)
        risers.append((x, landing.bottom, net))
    return devices, risers


def loads(y, risers):
    """IF loads side by side above their IF straps, tops on the vdda strap."""
    straps = {}
    for net, y_strap in (("if_p", y), ("if_n", y + IF_STRAP + GAP)):
        xs = [x for x, _, riser_net in risers if riser_net == net]
        straps[net] = rect(METAL[4], min(xs) - IF_STRAP / 2, y_strap, max(xs) + IF_STRAP / 2, y_strap + IF_STRAP)
        label(4, net, straps[net])
    for x, bottom, net in risers:
        bar(METAL[3], x, bottom, straps[net].top, IF_STRAP)
        cut_array(VIA[3], db.DBox(x - IF_STRAP / 2, straps[net].bottom, x + IF_STRAP / 2, straps[net].top))

    y_load = straps["if_n"].top + GAP + LANDING
    terminals = []
    for net, sign in (("if_p", -1), ("if_n", 1)):
        load = resistor(LOAD, sign * LOAD_X, y_load)
        landing = bar(METAL[1], sign * LOAD_X, load["bottom"].bottom - LANDING, load["bottom"].top, IF_STRAP)
        via_stack(db.DBox(landing.left, landing.bottom, landing.right, load["bottom"].bottom), 1, 3)
        tab = bar(METAL[3], sign * LOAD_X, straps[net].bottom, load["bottom"].bottom, IF_STRAP)
        cut_array(VIA[3], db.DBox(tab.left, straps[net].bottom, tab.right, straps[net].top))
        terminals.append(load["top"])

    supply_y = terminals[0].top + GAP
    for terminal in terminals:
        rect(METAL[1], terminal.left, terminal.bottom, terminal.right, supply_y)
    vdda = rect(METAL[1], terminals[0].left, supply_y, terminals[1].right, supply_y + SUPPLY_STRAP)
    label(1, "vdda", vdda)
    return vdda.top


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


def inner_ties(bottom, top_edge):
    """Tie columns beside the quad, which is too far from the ring for the latch-up rule."""
    length = top_edge - TIE_WIDTH - GAP - bottom
    for sign in (-1, 1):
        x = sign * INNER_TIE_X
        place("ptap1", {"w": f"{length:.2f}u", "l": f"{TIE_WIDTH}u"}, x + TIE_WIDTH / 2, bottom, 90)
        rect(METAL[1], x - TIE_WIDTH / 2, bottom, x + TIE_WIDTH / 2, top_edge)


# floorplan, from the tail up
tail_parts = tail(TIE_WIDTH + SUPPLY_STRAP + GAP)
ring_left = tail_parts["left"] - RING_MARGIN - TIE_WIDTH
ring_right = tail_parts["right"] + RING_MARGIN + TIE_WIDTH
lower_bus, upper_bus = tail_parts["buses"]
rect(METAL[1], lower_bus.left, 0, lower_bus.right, lower_bus.top)
rect(METAL[1], ring_left, upper_bus.bottom, ring_right, upper_bus.top)
rf_tracks = rf_pair(tail_parts["top"] + GAP + LANDING, tail_parts["strap"])
quad_devices, quad_risers = quad(rf_tracks["p"].top + GAP, rf_tracks)
supply_top = loads(max(d["box"].top for d in quad_devices.values()) + GAP, quad_risers)

ring_top = supply_top + RING_MARGIN + TIE_WIDTH
ring(ring_left, 0, ring_right, ring_top)
inner_ties(rf_tracks["p"].top + GAP, ring_top)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
