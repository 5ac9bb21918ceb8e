import os

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}

# Cut between a metal and the next one up: layer, size, spacing.
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT = {"li": (MCON, 0.17, 0.19), "met1": (VIA, 0.15, 0.17), "met2": (VIA2, 0.2, 0.2), "met3": (VIA3, 0.2, 0.2)}

# Landing pad margin around a cut array on each metal, large enough for every enclosure and minimum area.
MARGIN = {"li": 0.08, "met1": 0.085, "met2": 0.085, "met3": 0.15, "met4": 0.15}

# DEVICE RULES
CONTACT_REGION = 0.34     # diffusion between two gates, one licon column
END_REGION = 0.29         # diffusion beyond the outer gates
ENDCAP = 0.13
BAR_GAP = 0.2             # diffusion to gate bar, so the bar's licons stay 0.19 from it
IMPLANT = 0.125
THRESHOLD = 0.18
STRIPE = 0.26             # met1 over a contact column, wide enough for a via
MIM_UNIT = 1.8

KINDS = {
    "nfet": (NSDM, False),
    "nfet_lvt": (NSDM, True),
    "pfet": (PSDM, False),
    "pfet_lvt": (PSDM, True),
}


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Centred array of square cuts inside a box; returns the cuts' outer box."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
    bottom = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return (left, bottom, left + nx * pitch - space, bottom + ny * pitch - space)


# CONTACT AND VIA STACKS

def via(cell, x, y, bottom, top, nx=1, ny=1):
    """Cuts from metal `bottom` up to metal `top` centred on (x, y), with a landing pad on every metal between."""
    boxes = {}
    for name in STACK[STACK.index(bottom):STACK.index(top)]:
        layer, size, space = CUT[name]
        width = nx * size + (nx - 1) * space
        height = ny * size + (ny - 1) * space
        box = cuts(cell, layer, size, space, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for metal in (name, STACK[STACK.index(name) + 1]):
            pad = grow(box, MARGIN[metal])
            boxes[metal] = boxes.get(metal, pad)
            boxes[metal] = (min(boxes[metal][0], pad[0]), min(boxes[metal][1], pad[1]),
                            max(boxes[metal][2], pad[2]), max(boxes[metal][3], pad[3]))
    for metal, box in boxes.items():
        rect(cell, METAL[metal], *box)
    return boxes


def wire(cell, layer, points, width):
    """Manhattan wire through the points, each segment a rectangle extended by half the width."""
    if isinstance(layer, str):
        layer = METAL[layer]
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# TRANSISTORS

def gate_bar(cell, x0, x1, y, columns):
    """Poly bar from x0 to x1 with its lower edge at y, contacted at each column up to a met1 bar."""
    left = min(x0, min(columns) - 0.135)
    right = max(x1, max(columns) + 0.135)
    rect(cell, POLY, left, y, right, y + 0.33)
    for cx in columns:
        rect(cell, LICON, cx - 0.085, y + 0.08, cx + 0.085, y + 0.25)
        rect(cell, MCON, cx - 0.085, y + 0.08, cx + 0.085, y + 0.25)
    rect(cell, NPC, min(columns) - 0.185, y - 0.02, max(columns) + 0.185, y + 0.35)
    rect(cell, LI, min(columns) - 0.165, y + 0.08, max(columns) + 0.165, y + 0.25)
    return rect(cell, MET1, min(columns) - 0.145, y + 0.005, max(columns) + 0.145, y + 0.325)


def mos(cell, kind, w, l, fingers, x, y, drains=None, dummies=False):
    """Fingers on one diffusion strip with its lower left corner at (x, y), the gates joined above it.

    Stripes alternate source, drain, source from the left. `drains` names the net of each drain stripe, for
    interdigitated devices. With `dummies`, one more finger at each end has its own gate, joined below.
    Returns the met1 gate bar, the met1 stripes by net, the stripes' span in y and the device's box.
    """
    implant, low_threshold = KINDS[kind]
    total = fingers + (2 if dummies else 0)
    pitch = l + CONTACT_REGION
    gates = [x + END_REGION + i * pitch for i in range(total)]
    right = gates[-1] + l + END_REGION
    centres = [x + END_REGION / 2] + [g + l + CONTACT_REGION / 2 for g in gates[:-1]] + [right - END_REGION / 2]

    # diffusion and gates
    rect(cell, DIFF, x, y, right, y + w)
    active = gates[1:-1] if dummies else gates
    for g in gates:
        bottom = y - (ENDCAP if g in active else BAR_GAP + 0.33)
        top = y + w + (BAR_GAP if g in active else ENDCAP)
        rect(cell, POLY, g, bottom, g + l, top)
    gate = gate_bar(cell, active[0], active[-1] + l, y + w + BAR_GAP, [g + l / 2 for g in active])
    dummy_gates = []
    if dummies:
        for g in (gates[0], gates[-1]):
            dummy_gates.append(gate_bar(cell, g, g + l, y - BAR_GAP - 0.33, [g + l / 2]))

    # contact columns
    rows = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    for cx in centres:
        cuts(cell, LICON, 0.17, 0.17, cx - 0.085, y + 0.06, cx + 0.085, y + 0.06 + 0.17 + (rows - 1) * 0.34)
        rect(cell, LI, cx - 0.085, y - 0.02, cx + 0.085, y + max(w, 0.42) + 0.02)
        cuts(cell, MCON, 0.17, 0.19, cx - 0.085, y + 0.06, cx + 0.085, y + max(w, 0.42) - 0.06)
        rect(cell, MET1, cx - STRIPE / 2, y, cx + STRIPE / 2, y + max(w, 0.42))

    # implant and threshold
    box = (x, y, right, y + w)
    rect(cell, implant, *grow(box, IMPLANT))
    if low_threshold:
        rect(cell, LVTN, *grow(box, THRESHOLD))

    outer = 1 if dummies else 0
    inner = centres[outer:len(centres) - outer]
    sources = inner[0::2] + ([centres[0], centres[-1]] if dummies else [])
    drain_stripes = inner[1::2]
    if drains is None:
        drain_nets = drain_stripes
    else:
        drain_nets = {}
        for net, cx in zip(drains, drain_stripes):
            drain_nets.setdefault(net, []).append(cx)
    return {"gate": gate, "dummy_gates": dummy_gates, "source": sources, "drain": drain_nets,
            "span": (y, y + max(w, 0.42)), "box": grow(box, IMPLANT)}


def mos_below(cell, kind, w, l, fingers, x, y):
    """`mos` mirrored about the strip's middle, so that its gates join below the strip."""
    scratch = gdstk.Cell("scratch")
    device = mos(scratch, kind, w, l, fingers, x, y)
    axis = 2 * y + w
    for polygon in scratch.polygons:
        cell.add(polygon.mirror((0, axis / 2), (1, axis / 2)))
    bar = device["gate"]
    device["gate"] = (bar[0], snap(axis - bar[3]), bar[2], snap(axis - bar[1]))
    return device


# TAPS AND WELLS

def tap(cell, kind, x0, y0, x1, y1):
    """Tap strip with its implant ('p' for the substrate, 'n' for an n-well), contacted up to met1."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "p" else NSDM, *grow((x0, y0, x1, y1), IMPLANT))
    cuts(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts(cell, MCON, 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, LI, x0, y0, x1, y1)
    return rect(cell, MET1, x0, y0, x1, y1)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.41):
    """Tap ring around the box (x0, y0, x1, y1), contacted up to met1; returns the ring's outer box."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    tap(cell, kind, outer[0], outer[1], outer[2], y0)
    tap(cell, kind, outer[0], y1, outer[2], outer[3])
    tap(cell, kind, outer[0], y0 - 0.03, x0, y1 + 0.03)
    tap(cell, kind, x1, y0 - 0.03, outer[2], y1 + 0.03)
    return outer


def nwell(cell, x0, y0, x1, y1):
    return rect(cell, NWELL, x0, y0, x1, y1)


# MIM CAPACITOR

def mim(cell, x, y, plate=True):
    """One 1.8 x 1.8 um MIM unit at (x, y): capm, its via3 to a met4 top plate, and its own met3 plate."""
    box = rect(cell, CAPM, x, y, x + MIM_UNIT, y + MIM_UNIT)
    cx, cy = x + MIM_UNIT / 2, y + MIM_UNIT / 2
    cuts(cell, VIA3, 0.2, 0.2, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
    rect(cell, MET4, *box)
    if plate:
        rect(cell, MET3, *grow(box, 0.14))
    return box


# ROUTING

def strap(cell, xs, y, reach=()):
    """met2 strap at height y over the met1 stripes at xs, with a via on each, reaching on to the points in reach."""
    for x in xs:
        via(cell, x, y, "met1", "met2")
    ends = list(xs) + list(reach)
    wire(cell, "met2", [(min(ends), y), (max(ends), y)], 0.32)


def line(cell, x, y0, y1):
    wire(cell, "met3", [(x, y0), (x, y1)], 0.3)


def drop(cell, x, y):
    """A met3 line's via down to a met2 strap or track."""
    via(cell, x, y, "met2", "met3")


def gate_via(cell, x, bar):
    via(cell, x, (bar[1] + bar[3]) / 2, "met1", "met3")


# RING STAGE
# One stage with its band switches, ties and capacitors, drawn once and placed three times. Vertical met3
# lines at fixed x carry its nets down to the channel below the ring; the ring cell draws the tap ring, the
# n-well and its taps around the three stages.
STAGE_WIDTH = 14.61
LINE = {"band3": 1.0, "plate3": 1.8, "band4": 2.6, "plate4": 3.4, "bias_n": 4.2, "band2": 5.6, "plate2": 6.4,
        "gate": 7.6, "band1": 8.5, "plate1": 10.3, "band0": 11.265, "plate0": 12.065, "input": 13.065,
        "output": 13.865}
NMOS_TOP = 8.83
NWELL_BOTTOM = 9.41
NTAPS = [(9.61, 10.02), (11.91, 12.32), (15.29, 15.7)]
NWELL_TOP = 15.91
PLATE_LEADS = 16.01
MIM_BOTTOM = 17.51
LINE_BOTTOM = -0.2


def inner_tap(cell, y0, x1):
    """p tap strip across the n zone from the ring's left side, which it joins."""
    tap(cell, "p", 0, y0, x1, y0 + 0.41)


def band_plate(cell, x, y, columns, rows):
    """Shared met3 plate of one band with its MIM units, a via strip 0.74 high along its bottom, and the
    units' top plates joined row by row through their centres in thin met4."""
    pitch = MIM_UNIT + 0.84
    width = columns * pitch - 0.84 + 0.28
    height = 0.74 + rows * pitch - 0.84 + 0.14
    rect(cell, MET3, x, y, x + width, y + height)
    for i in range(columns):
        for j in range(rows):
            mim(cell, x + 0.14 + i * pitch, y + 0.74 + j * pitch, plate=False)
    first = x + 0.14 + MIM_UNIT / 2
    for j in range(rows):
        centre = y + 0.74 + MIM_UNIT / 2 + j * pitch
        wire(cell, MET4, [(first, centre), (first + (columns - 1) * pitch, centre)], 0.3)
    return (x, y, x + width, y + height)


def ring_stage(lib):
    cell = lib.new_cell("ring_stage")
    L = LINE

    # SINK ROWS
    # XMNS, 47 units in three rows; sources to the nearest tap, drains to the switch's source. The top row is
    # mirrored onto the middle row's gate bar, which saves a tap and a bar in the height of every phase line.
    rows = [(mos(cell, "nfet", 0.7, 0.35, 16, 0.5, 0.6), 0.0), (mos(cell, "nfet", 0.7, 0.35, 16, 0.5, 2.67), 2.4),
            (mos_below(cell, "nfet", 0.7, 0.35, 15, 0.5, 4.1), 5.275)]
    for sink, tap_edge in rows:
        middle = (sink["span"][0] + sink["span"][1]) / 2
        for x in sink["source"]:
            wire(cell, MET1, [(x, middle), (x, tap_edge)], STRIPE)
        strap(cell, sink["drain"], middle, reach=[12.845])
    for sink, _ in rows[:2]:
        gate_via(cell, L["bias_n"], sink["gate"])
    for y in (1.99, 5.07, 6.94):
        inner_tap(cell, y, 12.2)

    # SWITCH
    # XMNW, one 6 um finger: source from the sinks, drain to the phase, gate from the previous phase
    switch = mos(cell, "nfet_lvt", 6, 0.15, 1, 12.7, 0.6)
    for y in (0.95, 3.02, 4.45):
        via(cell, switch["source"][0], y, "met1", "met2")
    strap(cell, switch["drain"], 5.6, reach=[L["output"]])
    drop(cell, L["output"], 5.6)
    gate_via(cell, L["input"], switch["gate"])

    # BAND SWITCHES
    # XMB, 16 units in the lower row, 8, 4, 2 and 1 in the upper one; sources to the taps below
    for band, fingers, x, y in [(4, 16, 0.5, 5.75), (3, 8, 0.5, 7.63), (2, 4, 5.3, 7.63),
                                (1, 2, 8.1, 7.63), (0, 1, 10.9, 7.63)]:
        device = mos(cell, "nfet", 0.5, 0.15, fingers, x, y)
        for xs in device["source"]:
            wire(cell, MET1, [(xs, y), (xs, y - 0.35)], STRIPE)
        plate = L[f"plate{band}"]
        strap(cell, device["drain"], y + 0.25, reach=[plate])
        drop(cell, plate, y + 0.25)
        gate_via(cell, L[f"band{band}"], device["gate"])
    rect(cell, NSDM, 0.375, 7.505, 9.445, 8.255)

    # TIES
    # XMT, minimum pfets from each plate to the phase; sources down to an output strap below the row
    ties = []
    for band in (3, 4, 2, 1, 0):
        x = L[f"band{band}"] - 0.365
        tie = mos(cell, "pfet", 0.42, 0.15, 1, x, 10.81)
        wire(cell, MET1, [(tie["source"][0], 10.81), (tie["source"][0], 10.33)], STRIPE)
        via(cell, tie["source"][0], 10.36, "met1", "met2")
        ties.append(tie["source"][0])
        strap(cell, tie["drain"], 11.02, reach=[L[f"plate{band}"]])
        drop(cell, L[f"plate{band}"], 11.02)
        gate_via(cell, L[f"band{band}"], tie["gate"])
    wire(cell, "met2", [(min(ties), 10.36), (L["output"], 10.36)], 0.32)
    drop(cell, L["output"], 10.36)

    # SOURCE
    # XMPS, eleven fingers; sources down to the n tap below
    source = mos(cell, "pfet_lvt", 2, 0.5, 11, 3.54, 12.61)
    for x in source["source"]:
        wire(cell, MET1, [(x, 12.61), (x, 12.21)], STRIPE)
    strap(cell, source["drain"], 13.61, reach=[L["output"]])
    drop(cell, L["output"], 13.61)
    gate_via(cell, L["gate"], source["gate"])

    # BAND CAPACITORS
    # Each band's plate is reached from below by a met2 lead under the plates, so no met3 comes near them.
    # The one- and two-unit bands share a column right of the others, so the band 1 lead turns right under
    # its own plate.
    plates = {4: band_plate(cell, 0, MIM_BOTTOM, 4, 4), 3: band_plate(cell, 0, 29.31, 4, 2),
              2: band_plate(cell, 0, 35.83, 4, 1), 1: band_plate(cell, 11.2, MIM_BOTTOM, 1, 2),
              0: band_plate(cell, 11.2, 24.03, 1, 1)}
    for band, box in plates.items():
        x = L[f"plate{band}"]
        y = box[1] + 0.3
        drop(cell, x, PLATE_LEADS)
        end = min(max(x, box[0] + 0.3), box[2] - 0.3)
        wire(cell, "met2", [(x, PLATE_LEADS), (x, y)] + ([(end, y)] if end != x else []), 0.3)
        drop(cell, end, y)
    via(cell, L["output"], 16.06, "met3", "met4")
    wire(cell, MET4, [(1.04, 16.06), (L["output"], 16.06)], 0.5)
    for x, top in ((1.04, 37.47), (12.24, 25.67)):
        wire(cell, MET4, [(x, 16.06), (x, top)], 0.3)

    # LINES
    tops = {"bias_n": 3.715, "input": 6.965, "output": 16.06, "gate": 14.975}
    for band in range(5):
        tops[f"band{band}"] = 11.595
        tops[f"plate{band}"] = PLATE_LEADS
    bottoms = {"plate4": 6.0, "plate3": 7.88, "plate2": 7.88, "plate1": 7.88, "plate0": 7.88}
    for name, x in L.items():
        line(cell, x, bottoms.get(name, LINE_BOTTOM), tops[name])
    return cell


# CONTROL COLUMNS
# The shaper and the run control stand right of the stages in the same n zone and n-well: nfets at N_ROW,
# pfets at P_ROW, one column each, with the gate line 0.365 right of the column's left edge.
N_ROW = 0.6
P_ROW = 10.61


def column(cell, x, nfet, pfet, gate, sources=("vss", "vdd")):
    """An nfet and a pfet sharing one gate line; a source marked "vss" or "vdd" goes down to its tap."""
    devices = []
    for spec, y, tap_top, rail in ((nfet, N_ROW, 0.0, sources[0]), (pfet, P_ROW, 10.01, sources[1])):
        kind, w, l, fingers = spec
        # a single long finger moves left, so that its gate contact stays on the line
        device = mos(cell, kind, w, l, fingers, x if fingers > 1 or l < 0.3 else x - 0.1, y)
        if rail in ("vss", "vdd"):
            for xs in device["source"]:
                wire(cell, MET1, [(xs, y), (xs, tap_top)], STRIPE)
        gate_via(cell, gate, device["gate"])
        devices.append(device)
    return devices


def edge_shaper(lib):
    cell = lib.new_cell("edge_shaper")

    # INPUT STAGES
    # Three equal inverters, one on each phase; the second and third drive only their own drains.
    for x in (0.6, 2.6):
        n, p = column(cell, x, ("nfet_lvt", 1, 0.15, 1), ("pfet", 2, 0.15, 1), x + 0.365)
        strap(cell, n["drain"], N_ROW + 0.16, reach=[x + 1.2])
        strap(cell, p["drain"], P_ROW + 0.16, reach=[x + 1.2])
        for y in (N_ROW + 0.16, P_ROW + 0.16):
            drop(cell, x + 1.2, y)
        line(cell, x + 1.2, N_ROW + 0.16, P_ROW + 0.16)
    n, p = column(cell, 4.6, ("nfet_lvt", 1, 0.15, 1), ("pfet", 2, 0.15, 1), 4.965)

    # DRIVERS
    # Each stage's drains reach the next gate line on their own straps.
    strap(cell, n["drain"], N_ROW + 0.16, reach=[6.965])
    strap(cell, p["drain"], P_ROW + 0.16, reach=[6.965])
    n, p = column(cell, 6.6, ("nfet", 2, 0.15, 1), ("pfet_lvt", 4, 0.35, 1), 6.965)
    for y in (N_ROW + 0.16, P_ROW + 0.16):
        drop(cell, 6.965, y)
    strap(cell, n["drain"], N_ROW + 1.0, reach=[9.0])
    strap(cell, p["drain"], P_ROW + 1.0, reach=[9.0])
    n, p = column(cell, 8.6, ("nfet", 4, 0.15, 1), ("pfet_lvt", 4, 0.35, 2), 9.0)
    for y in (N_ROW + 1.0, P_ROW + 1.0):
        drop(cell, 9.0, y)
    strap(cell, n["drain"], N_ROW + 1.9, reach=[10.6])
    strap(cell, p["drain"], P_ROW + 2.0, reach=[10.6])
    for y in (N_ROW + 1.9, P_ROW + 2.0):
        drop(cell, 10.6, y)

    # LINES
    line(cell, 6.965, N_ROW + 0.16, P_ROW + 4.365)
    line(cell, 9.0, N_ROW + 1.0, P_ROW + 4.365)
    line(cell, 10.6, LINE_BOTTOM, P_ROW + 2.0)
    for x in (0.965, 2.965, 4.965):
        line(cell, x, LINE_BOTTOM, P_ROW + 2.365)
    return cell


SHAPER_LINES = {"phase2": 0.965, "phase3": 2.965, "phase1": 4.965, "clk": 10.6}


# CHANNEL
# Horizontal met2 tracks below the ring; the three phases lie between vss shields and run the ring's whole
# width, so every phase carries the same wire.
TRACKS = ["bias_n", "gate_p", "bias_p", "run", "band4", "band3", "band2", "band1", "band0",
          "vss", "phase1", "vss", "phase2", "vss", "phase3", "vss"]


def track_y(index):
    return -1.0 - 0.7 * index


def track(net):
    return track_y(TRACKS.index(net))


# RING
SHAPER_X = 3 * STAGE_WIDTH
RUN_X = SHAPER_X + 11.4
RING_RIGHT = RUN_X + 7.0


def ring_oscillator(lib):
    cell = lib.new_cell("ring_oscillator")
    stage = ring_stage(lib)
    shaper_x, run_x, right = SHAPER_X, RUN_X, RING_RIGHT

    # STAGES
    for k in range(3):
        x = k * STAGE_WIDTH
        cell.add(gdstk.Reference(stage, (x, 0)))
        nets = {"bias_n": "bias_n", "gate": "bias_p" if k == 1 else "gate_p", "input": f"phase{(k + 2) % 3 + 1}",
                "output": f"phase{k + 1}"}
        nets.update({f"band{b}": f"band{b}" for b in range(5)})
        for name, net in nets.items():
            line(cell, x + LINE[name], track(net), LINE_BOTTOM)
            drop(cell, x + LINE[name], track(net))
    cell.add(gdstk.Reference(edge_shaper(lib), (shaper_x, 0)))
    for net, x in SHAPER_LINES.items():
        if net.startswith("phase"):
            line(cell, shaper_x + x, track(net), LINE_BOTTOM)
            drop(cell, shaper_x + x, track(net))

    # RUN CONTROL
    # XMRN and XMRP make run_b; XMRS holds phase1 low; XMRG, XMRH and XMRU hand gate_p from bias_p to vdd.
    x = run_x
    n, p = column(cell, x, ("nfet", 0.5, 0.15, 1), ("pfet", 1, 0.15, 1), x + 0.365)
    strap(cell, n["drain"], N_ROW + 0.25, reach=[x + 1.2])
    strap(cell, p["drain"], P_ROW + 0.5, reach=[x + 1.2])
    for y in (N_ROW + 0.25, P_ROW + 0.5, 5.0):
        drop(cell, x + 1.2, y)
    line(cell, x + 1.2, N_ROW + 0.25, P_ROW + 0.5)
    wire(cell, "met2", [(x + 1.2, 5.0), (x + 2.365, 5.0)], 0.32)
    drop(cell, x + 2.365, 5.0)

    x = run_x + 2.0
    n, p = column(cell, x, ("nfet", 1, 0.15, 1), ("pfet_lvt", 2, 0.35, 2), x + 0.365, sources=("vss", "bias_p"))
    strap(cell, n["drain"], N_ROW + 0.84, reach=[x + 1.2])
    strap(cell, p["source"], P_ROW + 0.16, reach=[x + 2.0])
    strap(cell, p["drain"], P_ROW + 0.84, reach=[x + 4.0])
    drop(cell, x + 1.2, N_ROW + 0.84)
    drop(cell, x + 2.0, P_ROW + 0.16)
    line(cell, x + 0.365, N_ROW + 1.365, P_ROW + 2.365)

    x = run_x + 4.8
    n, p = column(cell, x, ("nfet", 2, 0.15, 2), ("pfet", 1, 0.15, 1), x + 0.365, sources=("bias_p", "vdd"))
    strap(cell, n["source"], N_ROW + 0.16, reach=[x - 0.8])
    strap(cell, n["drain"], N_ROW + 0.84, reach=[x + 1.2])
    strap(cell, p["drain"], P_ROW + 0.84, reach=[x + 1.2])
    drop(cell, x - 0.8, N_ROW + 0.16)
    for y in (N_ROW + 0.84, P_ROW + 0.84):
        drop(cell, x + 1.2, y)

    runs = {"run": [run_x + 0.365, run_x + 5.165], "phase1": [run_x + 3.2], "bias_p": [run_x + 4.0],
            "gate_p": [run_x + 6.0]}
    tops = {"run": P_ROW + 1.365, "phase1": N_ROW + 0.84, "bias_p": P_ROW + 0.16, "gate_p": P_ROW + 0.84}
    for net, xs in runs.items():
        for x in xs:
            line(cell, x, track(net), tops[net])
            drop(cell, x, track(net))

    # TAPS AND WELL
    tap_ring(cell, "p", 0, 0, right, NMOS_TOP)
    for k in (1, 2, 3):
        tap(cell, "p", k * STAGE_WIDTH - 0.41, -0.03, k * STAGE_WIDTH, NMOS_TOP + 0.03)
    nwell(cell, -0.6, NWELL_BOTTOM, right + 0.6, NWELL_TOP)
    tap(cell, "n", -0.3, NTAPS[0][0], right + 0.3, NTAPS[0][1])
    tap(cell, "n", -0.3, NTAPS[1][0], shaper_x - 0.3, NTAPS[1][1])
    tap(cell, "n", -0.3, NTAPS[2][0], right + 0.3, NTAPS[2][1])
    for x in (-0.3, right - 0.1):
        rect(cell, MET1, x, NTAPS[0][0], x + 0.4, NTAPS[2][1])

    # TRACKS
    # Shields join the ring's vss at both ends through met3 risers.
    # The phase tracks start at the first stage's input line, their westmost tap, since a dead end is pure load.
    for i, net in enumerate(TRACKS):
        west = -3.0 if net in ("bias_n", "bias_p") else LINE["input"] if net.startswith("phase") else -1.0
        wire(cell, "met2", [(west, track_y(i)), (right + 1.0, track_y(i))], 0.3)
    for x in (-0.2, right + 0.2):
        via(cell, x, -0.2, "met1", "met3")
        line(cell, x, track_y(len(TRACKS) - 1), -0.2)
        for i, net in enumerate(TRACKS):
            if net == "vss":
                drop(cell, x, track_y(i))
    return cell


# SUMMER ROUTING

ISLAND_GAP = 0.8
TRACK_WIDTH = 0.32
COLUMN_WIDTH = 0.5


def bar_strap(cell, stripe, span, bar):
    """Joins a met1 stripe to the gate bar above it, for a diode or a dummy."""
    if stripe < bar[0]:
        left, right = stripe - 0.13, max(stripe + 0.13, bar[0] + 0.1)
    elif stripe > bar[2]:
        left, right = min(stripe - 0.13, bar[2] - 0.1), stripe + 0.13
    else:
        left, right = stripe - 0.13, stripe + 0.13
    rect(cell, MET1, left, span[1] - 0.1, right, bar[3])


def islands(cell, row, x, y, rail):
    """Draws a row of diffusion islands left to right from (x, y), with their local straps and gate bridges.

    Each island is (name, kind, w, l, the net of every stripe from the left, gate net, end dummies). An island
    whose stripes and gate are all on the rail is a dummy and is tied to it; a gate on one of its own stripes
    is strapped to that stripe; neighbours on one gate net are joined bar to bar.
    Returns the stripes as (net, x, span, strapped) and the gate groups as [net, bar, strapped].
    """
    stripes = []
    groups = []
    previous = None
    for name, kind, w, l, nets, gate, dummies in row:
        device = mos(cell, kind, w, l, len(nets) - 1, x, y, dummies=dummies)
        drains = device["drain"] if isinstance(device["drain"], list) else sum(device["drain"].values(), [])
        centres = sorted(device["source"] + drains)
        span = device["span"]
        bar = device["gate"]
        if dummies:
            nets = [rail] + nets + [rail]
            rect(cell, MET1, centres[0] - 0.13, y - 0.525, centres[1] + 0.13, y + 0.1)
            rect(cell, MET1, centres[-2] - 0.13, y - 0.525, centres[-1] + 0.13, y + 0.1)
        tie = gate == rail and all(net == rail for net in nets)
        if tie:
            rect(cell, MET1, centres[0] - 0.13, span[1] - 0.1, centres[-1] + 0.13, bar[3])
        diode = None if tie or gate not in nets else nets.index(gate)
        if diode is not None:
            bar_strap(cell, centres[diode], span, bar)
        for index, (net, centre) in enumerate(zip(nets, centres)):
            stripes.append((net, centre, span, tie or index == diode))

        # bridge to the previous island's bar through the gap between them
        left = device["box"][0] + 0.125
        if previous and previous[0] == gate and not tie:
            last_bar, last_right = previous[1], previous[2]
            middle = (last_right + left) / 2
            rect(cell, MET1, last_bar[2] - 0.1, last_bar[1], middle + 0.13, last_bar[3])
            rect(cell, MET1, middle - 0.13, min(last_bar[1], bar[1]), middle + 0.13, max(last_bar[3], bar[3]))
            rect(cell, MET1, middle - 0.13, bar[1], bar[0] + 0.1, bar[3])
            groups[-1][2] = groups[-1][2] or diode is not None
        elif not tie:
            groups.append([gate, bar, diode is not None])
        previous = None if tie else (gate, bar, device["box"][2] - 0.125)
        x = device["box"][2] - 0.125 + ISLAND_GAP
    return stripes, groups


def wiring():
    """Met2 tracks by (net, y) with their x extent, and the met1 stubs drawn so far."""
    return {"tracks": {}, "stubs": []}


def extend(routes, net, y, x):
    low, high = routes["tracks"].get((net, y), (x, x))
    routes["tracks"][(net, y)] = (min(low, x), max(high, x))


def stub(cell, routes, net, x, y0, y1, width):
    wire(cell, MET1, [(x, y0), (x, y1)], width)
    routes["stubs"].append((net, x - width / 2, min(y0, y1) - 0.16, x + width / 2, max(y0, y1) + 0.16))


def stripe_to_track(cell, routes, net, x, span, y):
    """Via from a met1 stripe to the net's met2 track at y, with a stub where y lies beyond the stripe."""
    if y - 0.16 < span[0]:
        stub(cell, routes, net, x, span[0] + 0.1, y, 0.26)
    elif y + 0.16 > span[1]:
        stub(cell, routes, net, x, span[1] - 0.1, y, 0.26)
    via(cell, x, y, "met1", "met2")
    extend(routes, net, y, x)


def gate_to_track(cell, routes, net, bar, y):
    """Via from the middle of a gate bar to the net's met2 track, on the bar or through a stub."""
    x = (bar[0] + bar[2]) / 2
    if not bar[1] + 0.159 <= y <= bar[3] - 0.159:
        stub(cell, routes, net, x, (bar[1] + bar[3]) / 2, y, 0.32)
    via(cell, x, y, "met1", "met2")
    extend(routes, net, y, x)


def track_column(cell, routes, net, x, ys):
    """Met3 column at x joining the net's tracks at each y."""
    for y in ys:
        via(cell, x, y, "met2", "met3")
        extend(routes, net, y, x)
    wire(cell, MET3, [(x, min(ys)), (x, max(ys))], COLUMN_WIDTH)


def draw_tracks(cell, routes):
    """Draws every met2 track and refuses two nets' tracks or stubs that come closer than the spacing."""
    tracks = sorted(routes["tracks"].items(), key=lambda item: item[0][1])
    for (net, y), (low, high) in tracks:
        wire(cell, MET2, [(low, y), (high, y)], TRACK_WIDTH)
    reach = TRACK_WIDTH + 0.14
    for index, ((net, y), (low, high)) in enumerate(tracks):
        for (other, y_other), (low_other, high_other) in tracks[index + 1:]:
            if y_other - y >= reach:
                break
            if net != other and low < high_other + reach and low_other < high + reach:
                raise ValueError(f"met2 tracks of {net} and {other} meet near y {y}")
    for index, (net, *box) in enumerate(routes["stubs"]):
        for other, *other_box in routes["stubs"][index + 1:]:
            if net != other and box[0] < other_box[2] + 0.14 and other_box[0] < box[2] + 0.14 \
                    and box[1] < other_box[3] and other_box[1] < box[3]:
                raise ValueError(f"met1 stubs of {net} and {other} meet near {box}")


# CURRENT SUMMER

def current_summer(library):
    cell = gdstk.Cell("current_summer")
    library.add(cell)

    # ROWS
    # Each island is one diffusion strip: name, kind, w, l, the net of every source or drain stripe from the left,
    # the gate's net, and whether the primitive adds a dummy finger at each end.

    mirror_low = [
        ("dummy_left", "nfet", 6, 3, ["vss", "vss"], "vss", False),
        ("mirror_low_left", "nfet", 6, 3, ["vss", "low_p", "vss", "low_s", "vss"], "sum", False),
        ("copy_place", "nfet", 6, 3, ["vss", "vss"], "vss", False),
        ("mirror_low_right", "nfet", 6, 3, ["vss", "low_s", "vss", "low_p", "vss"], "sum", False),
        ("dummy_right", "nfet", 6, 3, ["vss", "vss"], "vss", False),
    ]

    mirror_high = [
        ("dummy_left", "nfet", 6, 3, ["vss", "vss"], "vss", False),
        ("mirror_high_left", "nfet", 6, 3, ["vss", "low_s", "vss", "low_p", "vss"], "sum", False),
        ("copy", "nfet", 6, 3, ["vss", "low_c"], "sum", False),
        ("mirror_high_right", "nfet", 6, 3, ["vss", "low_p", "vss", "low_s", "vss"], "sum", False),
        ("dummy_right", "nfet", 6, 3, ["vss", "vss"], "vss", False),
    ]

    nmos_small = [
        ("copy_cascode", "nfet", 2.8, 0.35, ["low_c", "i_copy"], "cascode", False),
        ("steer_n_on", "nfet_lvt", 2, 0.15, ["mod_n", "sum"], "spread_on", False),
        ("steer_n_off", "nfet_lvt", 2, 0.15, ["mod_n", "dummy"], "spread_off", False),
        ("dummy_load", "nfet", 2, 0.5, ["dummy", "vss"], "dummy", False),
        ("steer_p_off", "nfet_lvt", 2, 0.15, ["dummy", "mirrored_p"], "spread_off", False),
        ("steer_p_on", "nfet_lvt", 2, 0.15, ["mirrored_p", "sum"], "spread_on", False),
        ("sink_gate", "nfet_lvt", 2, 1, ["sink_gate", "vss", "source_cascode"], "sink_gate", False),
        ("k_sink", "nfet_lvt", 2, 1, ["vss", "k_cascode"], "sink_gate", False),
        ("sum_cascode", "nfet", 2.8, 0.35, ["low_s", "sum"] * 4 + ["low_s"], "cascode", False),
        ("mod_cascode", "nfet", 2.8, 0.35, ["low_p", "bias_p"] * 4 + ["low_p"], "cascode", False),
        ("enable_inverter", "nfet", 0.5, 0.15, ["enable_b", "vss"], "enable", False),
        ("spread_inverter", "nfet", 0.5, 0.15, ["vss", "spread_off"], "spread_on", False),
        ("off", "nfet", 1, 0.15, ["sum", "vss", "bias_n"], "enable_b", False),
        ("cascode_diode", "nfet", 1, 4, ["cascode", "vss"], "cascode", False),
        ("sink_cascode", "nfet", 0.7, 0.35, ["low_n", "bias_n"] * 4 + ["low_n"], "cascode", False),
        ("sink", "nfet", 0.7, 0.35, ["vss", "low_n"] * 4 + ["vss"], "bias_n", False),
    ]

    pmos_small = [
        ("vi_dummy_left", "pfet_lvt", 2, 0.5, ["vdd", "vdd"], "vdd", False),
        ("vi_bias", "pfet_lvt", 2, 0.5, ["cascode", "vdd", "dummy"], "i_vi", False),
        ("vi_mirror", "pfet_lvt", 2, 0.5,
         ["top_k", "vdd"] * 3 + ["top_i", "vdd"] + ["top_k", "vdd"] * 2 + ["top_k"], "i_vi", False),
        ("vi_sink_gate", "pfet_lvt", 2, 0.5, ["vdd", "sink_gate"], "i_vi", False),
        ("vi_dummy_right", "pfet_lvt", 2, 0.5, ["vdd", "vdd"], "vdd", False),
        ("k_diode", "pfet_lvt", 4, 1.25, ["k_cascode", "vdd"], "k_cascode", False),
        ("source_diode", "pfet_lvt", 1, 1.25, ["vdd", "source_cascode"], "source_cascode", False),
        ("mod_p_cascode", "pfet_lvt", 4, 1, ["top_q", "mod_p", "top_q"], "source_cascode", False),
        ("mirrored_cascode", "pfet_lvt", 4, 1, ["mirrored_p", "top_o", "mirrored_p"], "source_cascode", False),
        ("enable_inverter", "pfet_lvt", 1, 0.35, ["enable_b", "vdd", "bias_p"], "enable", False),
        ("spread_inverter", "pfet_lvt", 1, 0.35, ["vdd", "spread_off"], "spread_on", False),
        ("ring_reference", "pfet_lvt", 2, 0.5,
         ["vdd", "bias_p", "vdd", "bias_n", "vdd", "bias_n", "vdd", "bias_p", "vdd"], "bias_p", True),
    ]

    unit_low = [("unit_low", "pfet_lvt", 3, 3, ["vdd", "top_o", "vdd", "top_q", "vdd", "top_q", "vdd", "top_o", "vdd"],
                 "mod_p", True)]
    unit_high = [("unit_high", "pfet_lvt", 3, 3, ["vdd", "top_q", "vdd", "top_o", "vdd", "top_o", "vdd", "top_q", "vdd"],
                  "mod_p", True)]

    cascodes = [
        ("k_cascode_left", "pfet_lvt", 16, 2, ["top_k", "sum"] * 5 + ["top_k"], "k_cascode", False),
        ("input_cascode", "pfet_lvt", 16, 2, ["top_i", "i_vi", "top_i", "i_vi", "top_i"], "k_cascode", False),
        ("k_cascode_right", "pfet_lvt", 16, 2, ["top_k", "sum"] * 5 + ["top_k"], "k_cascode", False),
    ]

    # FLOORPLAN
    # Rows from the bottom: the vss rail, the two rows of the sum mirror, a channel, the small nfets, their gate
    # channel, a substrate tap, the n-well tap, a channel, the small pfets, their gate channel, the two rows of the
    # unit mirror, the wide cascodes and the vdd rail. Source and drain tracks of the small rows run in the channel
    # below them and gate tracks in the channel above. The large rows carry their tracks over their own diffusion.

    width = 60.0
    left = 0.8
    rail_height = 0.5
    vss_rail = 0.375

    row_y = {"mirror_low": 1.0, "mirror_high": 8.3, "nmos": 17.9, "pmos": 29.4, "unit_low": 35.4, "unit_high": 39.7,
             "cascodes": 44.3}
    substrate_tap = 24.1
    well_bottom = 25.0
    well_tap = 25.4
    cascode_tap = 43.5
    vdd_rail = 61.3
    height = 62.1

    s1, s2, s3, s4 = 15.3, 15.9, 16.5, 17.1
    g1, g2, g3, g4 = 21.7, 22.3, 22.9, 23.5
    t1, t2, t3, t4, t5 = 26.4, 27.0, 27.6, 28.2, 28.8
    q1 = 34.4

    # Tracks of each row: source and drain nets, then gate nets. "rail" stubs straight down to the vss rail.
    source_drain_tracks = {
        "mirror_low": {"vss": "rail", "low_p": 2.0, "low_s": 3.0},
        "mirror_high": {"vss": 9.0, "low_c": 10.2, "low_p": 11.4, "low_s": 12.6},
        "nmos": {"sum": s1, "i_copy": s2, "vss": s2, "mod_n": s3, "mirrored_p": s3, "sink_gate": s3,
                 "source_cascode": s3, "k_cascode": s3, "bias_p": s3, "spread_off": s3, "bias_n": s3,
                 "low_c": s4, "dummy": s4, "low_s": s4, "low_p": s4, "enable_b": s4, "low_n": s4},
        "pmos": {"vdd": t1, "cascode": t2, "dummy": t2, "top_k": t2, "k_cascode": t2, "mod_p": t2, "top_o": t2,
                 "enable_b": t2, "bias_n": t2, "top_i": t3, "sink_gate": t3, "top_q": t3, "spread_off": t3,
                 "mirrored_p": t4, "source_cascode": t5, "bias_p": t5},
        "unit_low": {"vdd": 35.8, "top_o": 36.6, "top_q": 37.4},
        "unit_high": {"vdd": 40.1, "top_q": 40.9, "top_o": 41.7},
        "cascodes": {"top_k": 45.0, "sum": 45.8, "top_i": 46.6, "i_vi": 47.4},
    }

    gate_tracks = {
        "mirror_low": {"sum": 7.365},
        "mirror_high": {"sum": 14.665},
        "nmos": {"cascode": g1, "bias_n": g1, "spread_on": g2, "enable": g3, "spread_off": g4, "enable_b": g4},
        "pmos": {"i_vi": q1, "enable": q1, "spread_on": q1},
        "unit_low": {"mod_p": 38.765},
        "unit_high": {"mod_p": 43.065},
        "cascodes": {"k_cascode": 60.665},
    }

    # Met3 columns: net, x, and the tracks they join.
    columns = [
        ("vss", 6.6, [vss_rail, 9.0, s2, substrate_tap + 0.225]),
        ("vss", 38.0, [vss_rail, 9.0, s2, substrate_tap + 0.225]),
        ("low_c", 1.5, [10.2, s4]),
        ("low_s", 18.0, [3.0, 12.6, s4]),
        ("low_p", 25.5, [2.0, 11.4, s4]),
        ("sum", 12.2, [7.365, 14.665, s1, 45.8]),
        ("cascode", 2.4, [g1, t2]),
        ("dummy", 5.0, [s4, t2]),
        ("mirrored_p", 8.6, [s3, t4]),
        ("sink_gate", 11.2, [s3, t3]),
        ("source_cascode", 13.8, [s3, t5]),
        ("k_cascode", 16.2, [s3, t2, 60.665]),
        ("bias_p", 29.4, [s3, t5]),
        ("bias_p", 55.0, [t5, 15.1]),
        ("enable_b", 34.2, [s4, g4, t2]),
        ("spread_off", 32.4, [s3, g4, t3]),
        ("spread_on", 36.3, [g2, q1]),
        ("enable", 33.3, [g3, q1]),
        ("bias_n", 46.3, [s3, g1, t2]),
        ("vdd", 1.0, [well_tap + 0.225, t1, 35.8, 40.1, cascode_tap + 0.225, vdd_rail + 0.25]),
        ("vdd", 42.6, [well_tap + 0.225, t1, 35.8, 40.1, cascode_tap + 0.225, vdd_rail + 0.25]),
        ("top_k", 7.0, [t2, 45.0]),
        ("top_i", 9.8, [t3, 46.6]),
        ("i_vi", 15.0, [q1, 47.4]),
        ("mod_p", 26.2, [t2, 38.765, 43.065]),
        ("top_q", 27.2, [t3, 37.4, 40.9]),
        ("top_o", 28.2, [t2, 36.6, 41.7]),
    ]

    # Ports: net, edge and track. The bias ports face the ring 1.4 um apart, bias_n above, as its channel tracks.
    ports = [
        ("i_copy", "west", s2), ("mod_n", "west", s3), ("spread_on", "west", g2), ("enable", "west", g3),
        ("i_vi", "west", q1), ("mod_p", "west", 38.765), ("bias_n", "east", s3), ("bias_p", "east", 15.1),
        ("vdd", "east", t1),
    ]

    routes = wiring()

    # rails, taps and well
    tap(cell, "p", 0.125, 0.125, width - 0.125, 0.125 + rail_height)
    tap(cell, "p", left, substrate_tap, width - left, substrate_tap + 0.45)
    nwell(cell, 0, well_bottom, width, height)
    tap(cell, "n", left, well_tap, width - left, well_tap + 0.45)
    tap(cell, "n", left, cascode_tap, width - left, cascode_tap + 0.45)
    tap(cell, "n", 0.3, vdd_rail, width - 0.3, vdd_rail + rail_height)
    for y in (substrate_tap + 0.225, well_tap + 0.225, cascode_tap + 0.225, vss_rail, vdd_rail + 0.25):
        net = "vss" if y < well_bottom else "vdd"
        for column_net, x, ys in columns:
            if column_net == net and y in ys:
                via(cell, x, y, "met1", "met2")

    # rows and their tracks
    rows = [("mirror_low", mirror_low, "vss"), ("mirror_high", mirror_high, "vss"), ("nmos", nmos_small, "vss"),
            ("pmos", pmos_small, "vdd"), ("unit_low", unit_low, "vdd"), ("unit_high", unit_high, "vdd"),
            ("cascodes", cascodes, "vdd")]
    for row, devices, rail in rows:
        stripes, groups = islands(cell, devices, left if row != "cascodes" else 0.76, row_y[row], rail)
        tracks = source_drain_tracks[row]
        for net, x, span, strapped in stripes:
            if tracks.get(net) == "rail":
                wire(cell, MET1, [(x, span[0] + 0.1), (x, vss_rail)], 0.26)
            elif net in tracks:
                stripe_to_track(cell, routes, net, x, span, tracks[net])
            elif not strapped:
                raise ValueError(f"stripe of {net} in row {row} has no track")
        for net, bar, local in groups:
            if net in gate_tracks[row]:
                gate_to_track(cell, routes, net, bar, gate_tracks[row][net])
            elif not local:
                raise ValueError(f"gate {net} in row {row} has no track")

    # columns and ports
    for net, x, ys in columns:
        track_column(cell, routes, net, x, ys)
    for net, edge, y in ports:
        x = 0.0 if edge == "west" else width
        extend(routes, net, y, x + (0.16 if edge == "west" else -0.16))
        label(cell, "met2", net, x + (0.2 if edge == "west" else -0.2), y)
    draw_tracks(cell, routes)
    label(cell, "met1", "vss", width / 2, vss_rail)
    label(cell, "met1", "vdd", width / 2, vdd_rail + rail_height / 2)
    return cell


# TOP
# The summer's block stands left of the ring with its bias outputs on the channel's bias tracks; its rails
# reach the ring's vss tap ring below the channel and the ring's n taps above it in met1.
SUMMER_EAST = -4.0
PORTS = ["band4", "band3", "band2", "band1", "band0", "run", "phase1", "phase2", "phase3"]
SUMMER_PORTS = ["i_vi", "mod_p", "mod_n", "spread_on", "enable", "i_copy"]


def oscillator(lib):
    cell = lib.new_cell("oscillator")
    cell.add(gdstk.Reference(ring_oscillator(lib), (0, 0)))

    # SUMMER
    summer = current_summer(lib)
    pins = {text.text: text.origin for text in summer.labels}
    x0 = SUMMER_EAST - summer.bounding_box()[1][0]
    y0 = track("bias_n") - pins["bias_n"][1]
    cell.add(gdstk.Reference(summer, (x0, y0)))
    for net in ("bias_n", "bias_p"):
        wire(cell, "met2", [(SUMMER_EAST, track(net)), (-3.0, track(net))], 0.3)
    vss_y, vdd_y = y0 + pins["vss"][1], y0 + pins["vdd"][1]
    wire(cell, MET1, [(SUMMER_EAST - 0.6, vss_y), (-0.2, vss_y), (-0.2, -0.2)], 0.42)
    wire(cell, MET1, [(SUMMER_EAST - 0.6, vdd_y), (-1.0, vdd_y), (-1.0, 12.115), (0.0, 12.115)], 0.42)

    # LABELS
    for net in SUMMER_PORTS:
        label(cell, "met2", net, x0 + pins[net][0], y0 + pins[net][1])
    for net in PORTS:
        label(cell, "met2", net, RING_RIGHT + 0.8, track(net))
    label(cell, "met3", "clk", SHAPER_X + SHAPER_LINES["clk"], LINE_BOTTOM)
    label(cell, "met1", "vdd", -0.1, NTAPS[0][0] + 0.2)
    label(cell, "met1", "vss", -0.1, -0.2)
    return cell


def main():
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    oscillator(lib)
    os.makedirs("build/layout", exist_ok=True)
    lib.write_gds("build/layout/oscillator.gds")


if __name__ == "__main__":
    main()
