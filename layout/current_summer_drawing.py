import gdstk

from oscillator import MET1, MET2, MET3, label, mos, nwell, rect, tap, via, wire

GAP = 0.8
TRACK = 0.32
PITCH = 0.6
COLUMN = 0.5


# ROWS
# Each island is one diffusion strip: name, kind, w, l, the net of every source or drain stripe from the left,
# the gate's net, and whether the primitive adds a dummy finger at each end.

MIRROR_LOW = [
    ("dummy_left", "nfet", 6, 3, ["vss", "vss"], "vss", False),
    ("mirror_low_left", "nfet", 6, 3, ["vss", "low_p", "vss", "low_s", "vss"], "sum", False),
    ("copy_place", "nfet", 6, 3, ["vss", "vss"], "vss", False),
    ("mirror_low_right", "nfet", 6, 3, ["vss", "low_s", "vss", "low_p", "vss"], "sum", False),
    ("dummy_right", "nfet", 6, 3, ["vss", "vss"], "vss", False),
]

MIRROR_HIGH = [
    ("dummy_left", "nfet", 6, 3, ["vss", "vss"], "vss", False),
    ("mirror_high_left", "nfet", 6, 3, ["vss", "low_s", "vss", "low_p", "vss"], "sum", False),
    ("copy", "nfet", 6, 3, ["vss", "low_c"], "sum", False),
    ("mirror_high_right", "nfet", 6, 3, ["vss", "low_p", "vss", "low_s", "vss"], "sum", False),
    ("dummy_right", "nfet", 6, 3, ["vss", "vss"], "vss", False),
]

NMOS_SMALL = [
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

PMOS_SMALL = [
    ("vi_dummy_left", "pfet_lvt", 2, 0.5, ["vdd", "vdd"], "vdd", False),
    ("vi_bias", "pfet_lvt", 2, 0.5, ["cascode", "vdd", "dummy"], "i_vi", False),
    ("vi_mirror", "pfet_lvt", 2, 0.5,
     ["top_k", "vdd"] * 3 + ["top_i", "vdd"] + ["top_k", "vdd"] * 2 + ["top_k"], "i_vi", False),
    ("vi_sink_gate", "pfet_lvt", 2, 0.5, ["vdd", "sink_gate"], "i_vi", False),
    ("vi_dummy_right", "pfet_lvt", 2, 0.5, ["vdd", "vdd"], "vdd", False),
    ("k_diode", "pfet_lvt", 4, 1.25, ["k_cascode", "vdd"], "k_cascode", False),
    ("source_diode", "pfet_lvt", 1, 1.25, ["vdd", "source_cascode"], "source_cascode", False),
    ("mod_p_cascode", "pfet_lvt", 2, 1, ["mod_p", "top_q"], "source_cascode", False),
    ("mirrored_cascode", "pfet_lvt", 2, 1, ["top_o", "mirrored_p"], "source_cascode", False),
    ("enable_inverter", "pfet_lvt", 1, 0.35, ["enable_b", "vdd", "bias_p"], "enable", False),
    ("spread_inverter", "pfet_lvt", 1, 0.35, ["vdd", "spread_off"], "spread_on", False),
    ("ring_reference", "pfet_lvt", 2, 0.5,
     ["vdd", "bias_p", "vdd", "bias_n", "vdd", "bias_n", "vdd", "bias_p", "vdd"], "bias_p", True),
]

UNIT_LOW = [("unit_low", "pfet_lvt", 3, 6, ["vdd", "top_o", "vdd", "top_q", "vdd"], "mod_p", True)]
UNIT_HIGH = [("unit_high", "pfet_lvt", 3, 6, ["vdd", "top_q", "vdd", "top_o", "vdd"], "mod_p", True)]

CASCODES = [
    ("k_cascode_left", "pfet_lvt", 16, 2, ["top_k", "sum"] * 5 + ["top_k"], "k_cascode", False),
    ("input_cascode", "pfet_lvt", 16, 2, ["top_i", "i_vi", "top_i", "i_vi", "top_i"], "k_cascode", False),
    ("k_cascode_right", "pfet_lvt", 16, 2, ["top_k", "sum"] * 5 + ["top_k"], "k_cascode", False),
]



# FLOORPLAN
# Rows from the bottom: the vss rail, the two rows of the sum mirror, a channel, the small nfets, their gate
# channel, a substrate tap, the n-well tap, a channel, the small pfets, their gate channel, the two rows of the
# unit mirror, the wide cascodes and the vdd rail. Source and drain tracks of the small rows run in the channel
# below them and gate tracks in the channel above; the large rows carry their tracks over their own diffusion.

WIDTH = 60.0
LEFT = 0.8
RAIL = 0.5

ROW_Y = {"mirror_low": 1.0, "mirror_high": 8.3, "nmos": 17.9, "pmos": 29.4, "unit_low": 35.4, "unit_high": 39.7,
         "cascodes": 44.3}
SUBSTRATE_TAP = 24.1
WELL_BOTTOM = 25.0
WELL_TAP = 25.4
CASCODE_TAP = 43.5
VDD_RAIL = 61.3
HEIGHT = 62.1

S1, S2, S3, S4 = 15.3, 15.9, 16.5, 17.1
G1, G2, G3, G4 = 21.7, 22.3, 22.9, 23.5
T1, T2, T3, T4, T5 = 26.4, 27.0, 27.6, 28.2, 28.8
Q1 = 34.4

# Tracks of each row: source and drain nets, then gate nets. "rail" stubs straight down to the vss rail.
SOURCE_DRAIN = {
    "mirror_low": {"vss": "rail", "low_p": 2.0, "low_s": 3.0},
    "mirror_high": {"vss": 9.0, "low_c": 10.2, "low_p": 11.4, "low_s": 12.6},
    "nmos": {"sum": S1, "i_copy": S2, "vss": S2, "mod_n": S3, "mirrored_p": S3, "sink_gate": S3,
             "source_cascode": S3, "k_cascode": S3, "bias_p": S3, "spread_off": S3, "bias_n": S3,
             "low_c": S4, "dummy": S4, "low_s": S4, "low_p": S4, "enable_b": S4, "low_n": S4},
    "pmos": {"vdd": T1, "cascode": T2, "dummy": T2, "top_k": T2, "k_cascode": T2, "mod_p": T2, "top_o": T2,
             "enable_b": T2, "bias_n": T2, "top_i": T3, "sink_gate": T3, "top_q": T3, "spread_off": T3,
             "mirrored_p": T4, "source_cascode": T5, "bias_p": T5},
    "unit_low": {"vdd": 35.8, "top_o": 36.6, "top_q": 37.4},
    "unit_high": {"vdd": 40.1, "top_q": 40.9, "top_o": 41.7},
    "cascodes": {"top_k": 45.0, "sum": 45.8, "top_i": 46.6, "i_vi": 47.4},
}

GATE = {
    "mirror_low": {"sum": 7.365},
    "mirror_high": {"sum": 14.665},
    "nmos": {"cascode": G1, "bias_n": G1, "spread_on": G2, "enable": G3, "spread_off": G4, "enable_b": G4},
    "pmos": {"i_vi": Q1, "enable": Q1, "spread_on": Q1},
    "unit_low": {"mod_p": 38.765},
    "unit_high": {"mod_p": 43.065},
    "cascodes": {"k_cascode": 60.665},
}

# Met3 columns: net, x, and the tracks they join.
COLUMNS = [
    ("vss", 6.6, [0.25, 9.0, S2, SUBSTRATE_TAP + 0.225]),
    ("vss", 38.0, [0.25, 9.0, S2, SUBSTRATE_TAP + 0.225]),
    ("low_c", 1.5, [10.2, S4]),
    ("low_s", 18.0, [3.0, 12.6, S4]),
    ("low_p", 25.5, [2.0, 11.4, S4]),
    ("sum", 12.2, [7.365, 14.665, S1, 45.8]),
    ("cascode", 2.4, [G1, T2]),
    ("dummy", 5.0, [S4, T2]),
    ("mirrored_p", 8.6, [S3, T4]),
    ("sink_gate", 11.2, [S3, T3]),
    ("source_cascode", 13.8, [S3, T5]),
    ("k_cascode", 16.2, [S3, T2, 60.665]),
    ("bias_p", 29.4, [S3, T5]),
    ("enable_b", 34.2, [S4, G4, T2]),
    ("spread_off", 32.4, [S3, G4, T3]),
    ("spread_on", 33.3, [G2, Q1]),
    ("enable", 31.4, [G3, Q1]),
    ("bias_n", 46.3, [S3, G1, T2]),
    ("vdd", 1.0, [WELL_TAP + 0.225, T1, 35.8, 40.1, CASCODE_TAP + 0.225, VDD_RAIL + 0.25]),
    ("vdd", 42.6, [WELL_TAP + 0.225, T1, 35.8, 40.1, CASCODE_TAP + 0.225, VDD_RAIL + 0.25]),
    ("top_k", 7.0, [T2, 45.0]),
    ("top_i", 9.8, [T3, 46.6]),
    ("i_vi", 15.0, [Q1, 47.4]),
    ("mod_p", 26.2, [T2, 38.765, 43.065]),
    ("top_q", 27.2, [T3, 37.4, 40.9]),
    ("top_o", 28.2, [T2, 36.6, 41.7]),
]

# Ports: net, edge and track.
PORTS = [
    ("i_copy", "west", S2), ("mod_n", "west", S3), ("spread_on", "west", G2), ("enable", "west", G3),
    ("i_vi", "west", Q1), ("mod_p", "west", 38.765), ("bias_n", "east", S3), ("bias_p", "east", T5),
]


def strap(cell, stripe, span, bar):
    """Joins a stripe to the gate bar above it (a diode or a dummy)."""
    left = min(stripe - 0.13, bar[0] + 0.1)
    right = max(stripe + 0.13, bar[2] - 0.1)
    if stripe < bar[0]:
        right = max(stripe + 0.13, bar[0] + 0.1)
    elif stripe > bar[2]:
        left = min(stripe - 0.13, bar[2] - 0.1)
    else:
        left, right = stripe - 0.13, stripe + 0.13
    rect(cell, MET1, left, span[1] - 0.1, right, bar[3])


def place(cell, islands, x, y, rail):
    """Draws the islands left to right from (x, y) with their local straps and gate bridges.

    Returns the stripes as (net, x, span, strapped) and the gate groups as (net, bar, local), where a group is
    a run of neighbouring islands on one gate net joined bar to bar, and a local group reaches its net through
    a strapped stripe.
    """
    stripes = []
    groups = []
    previous = None
    for name, kind, w, l, nets, gate, dummies in islands:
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
            strap(cell, centres[diode], span, bar)
        for index, (net, centre) in enumerate(zip(nets, centres)):
            stripes.append((net, centre, span, tie or index == diode))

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
        x = device["box"][2] - 0.125 + GAP
    return stripes, groups, x - GAP


class Router:
    """Met2 tracks per net, met1 stubs from stripes and gate bars, met3 columns between tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.stubs = []

    def join(self, net, y, x):
        low, high = self.tracks.get((net, y), (x, x))
        self.tracks[(net, y)] = (min(low, x), max(high, x))

    def stripe(self, net, x, span, y):
        if y - 0.16 < span[0]:
            self.stub(net, x, span[0] + 0.1, y, 0.26)
        elif y + 0.16 > span[1]:
            self.stub(net, x, span[1] - 0.1, y, 0.26)
        via(self.cell, x, y, "met1", "met2")
        self.join(net, y, x)

    def gate(self, net, bar, y):
        x = (bar[0] + bar[2]) / 2
        if not bar[1] + 0.159 <= y <= bar[3] - 0.159:
            self.stub(net, x, (bar[1] + bar[3]) / 2, y, 0.32)
        via(self.cell, x, y, "met1", "met2")
        self.join(net, y, x)

    def stub(self, net, x, y0, y1, width):
        wire(self.cell, MET1, [(x, y0), (x, y1)], width)
        self.stubs.append((net, x - width / 2, min(y0, y1) - 0.16, x + width / 2, max(y0, y1) + 0.16))

    def column(self, net, x, ys):
        for y in ys:
            via(self.cell, x, y, "met2", "met3")
            self.join(net, y, x)
        wire(self.cell, MET3, [(x, min(ys)), (x, max(ys))], COLUMN)

    def draw(self):
        for (net, y), (low, high) in self.tracks.items():
            wire(self.cell, MET2, [(low, y), (high, y)], TRACK)
        self.check()

    def check(self):
        items = sorted(self.tracks.items(), key=lambda item: item[0][1])
        for index, ((net, y), (low, high)) in enumerate(items):
            for (other, y_other), (low_other, high_other) in items[index + 1:]:
                if y_other - y >= TRACK + 0.14:
                    break
                if net != other and low < high_other + TRACK + 0.14 and low_other < high + TRACK + 0.14:
                    raise ValueError(f"met2 tracks {net} and {other} meet near y {y}")
        for index, (net, *box) in enumerate(self.stubs):
            for other, *other_box in self.stubs[index + 1:]:
                if net != other and box[0] < other_box[2] + 0.14 and other_box[0] < box[2] + 0.14 \
                        and box[1] < other_box[3] and other_box[1] < box[3]:
                    raise ValueError(f"met1 stubs {net} and {other} meet near {box}")


def current_summer(library):
    cell = gdstk.Cell("current_summer")
    library.add(cell)
    router = Router(cell)

    # rails, taps and well
    tap(cell, "p", 0, 0, WIDTH, RAIL)
    tap(cell, "p", LEFT, SUBSTRATE_TAP, WIDTH - LEFT, SUBSTRATE_TAP + 0.45)
    nwell(cell, 0, WELL_BOTTOM, WIDTH, HEIGHT)
    tap(cell, "n", LEFT, WELL_TAP, WIDTH - LEFT, WELL_TAP + 0.45)
    tap(cell, "n", LEFT, CASCODE_TAP, WIDTH - LEFT, CASCODE_TAP + 0.45)
    tap(cell, "n", 0.3, VDD_RAIL, WIDTH - 0.3, VDD_RAIL + RAIL)
    for y in (SUBSTRATE_TAP + 0.225, WELL_TAP + 0.225, CASCODE_TAP + 0.225, 0.25, VDD_RAIL + 0.25):
        net = "vss" if y < WELL_BOTTOM else "vdd"
        for column_net, x, ys in COLUMNS:
            if column_net == net and y in ys:
                via(cell, x, y, "met1", "met2")

    # rows and their tracks
    rows = [("mirror_low", MIRROR_LOW, "vss"), ("mirror_high", MIRROR_HIGH, "vss"), ("nmos", NMOS_SMALL, "vss"),
            ("pmos", PMOS_SMALL, "vdd"), ("unit_low", UNIT_LOW, "vdd"), ("unit_high", UNIT_HIGH, "vdd"),
            ("cascodes", CASCODES, "vdd")]
    for row, islands, rail in rows:
        stripes, groups, _ = place(cell, islands, LEFT if row != "cascodes" else 0.76, ROW_Y[row], rail)
        tracks = SOURCE_DRAIN[row]
        for net, x, span, strapped in stripes:
            if tracks.get(net) == "rail":
                wire(cell, MET1, [(x, span[0] + 0.1), (x, RAIL / 2)], 0.26)
            elif net in tracks:
                router.stripe(net, x, span, tracks[net])
            elif not strapped:
                raise ValueError(f"stripe of {net} in row {row} has no track")
        for net, bar, local in groups:
            if net in GATE[row]:
                router.gate(net, bar, GATE[row][net])
            elif not local:
                raise ValueError(f"gate {net} in row {row} has no track")

    # columns and ports
    for net, x, ys in COLUMNS:
        router.column(net, x, ys)
    for net, edge, y in PORTS:
        x = 0.0 if edge == "west" else WIDTH
        router.join(net, y, x + (0.16 if edge == "west" else -0.16))
        label(cell, "met2", net, x + (0.2 if edge == "west" else -0.2), y)
    router.draw()
    label(cell, "met1", "vss", WIDTH / 2, RAIL / 2)
    label(cell, "met1", "vdd", WIDTH / 2, VDD_RAIL + RAIL / 2)
    return cell
