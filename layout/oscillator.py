import math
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
GATE_TO_CONTACT = 0.055
CONTACT_REGION = 0.34     # diffusion between two gates, one licon column
END_REGION = 0.29         # diffusion beyond the outer gates
ENDCAP = 0.13
BAR_GAP = 0.2             # diffusion to gate bar, so the bar's licons stay 0.19 from it
IMPLANT = 0.125
WELL = 0.18
THRESHOLD = 0.18
STRIPE = 0.26             # met1 over a contact column, wide enough for a via
MIM_UNIT = 1.5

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
        box = cuts(cell, LICON, 0.17, 0.17, cx - 0.085, y + 0.06, cx + 0.085, y + 0.06 + 0.17 + (rows - 1) * 0.34)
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


# TAPS AND WELLS

def tap(cell, kind, x0, y0, x1, y1):
    """Tap strip with its implant ('p' for the substrate, 'n' for an n-well), contacted up to met1."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "p" else NSDM, *grow((x0, y0, x1, y1), IMPLANT))
    cuts(cell, LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    cuts(cell, MCON, 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    return rect(cell, MET1, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.41):
    """Tap ring around the box (x0, y0, x1, y1), contacted up to met1; returns the ring's outer box."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3])]
    for box in sides:
        rect(cell, TAP, *box)
        rect(cell, PSDM if kind == "p" else NSDM, *grow(box, IMPLANT))
        rect(cell, LI, *grow(box, -0.04))
        rect(cell, MET1, *grow(box, -0.04))
    for x_0, y_0, x_1, y_1 in sides[:2] + [(outer[0], y0 + 0.1, x0, y1 - 0.1), (x1, y0 + 0.1, outer[2], y1 - 0.1)]:
        cuts(cell, LICON, 0.17, 0.17, x_0 + 0.12, y_0 + 0.12, x_1 - 0.12, y_1 - 0.12)
        cuts(cell, MCON, 0.17, 0.19, x_0 + 0.12, y_0 + 0.12, x_1 - 0.12, y_1 - 0.12)
    return outer


def nwell(cell, x0, y0, x1, y1):
    return rect(cell, NWELL, x0, y0, x1, y1)


# MIM CAPACITOR

def mim(cell, x, y, plate=True):
    """One 1.5 x 1.5 um MIM unit at (x, y): capm, its via3 to a met4 top plate, and its own met3 plate."""
    box = rect(cell, CAPM, x, y, x + MIM_UNIT, y + MIM_UNIT)
    cx, cy = x + MIM_UNIT / 2, y + MIM_UNIT / 2
    cuts(cell, VIA3, 0.2, 0.2, cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3)
    rect(cell, MET4, *box)
    if plate:
        rect(cell, MET3, *grow(box, 0.14))
    return box
