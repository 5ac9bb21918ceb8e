import gdstk

from oscillator import MET1, MET2, MET3, label, mos, nwell, rect, tap, via, wire


# PRIMITIVES TO MOVE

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
        ("mod_p_cascode", "pfet_lvt", 2, 1, ["mod_p", "top_q"], "source_cascode", False),
        ("mirrored_cascode", "pfet_lvt", 2, 1, ["top_o", "mirrored_p"], "source_cascode", False),
        ("enable_inverter", "pfet_lvt", 1, 0.35, ["enable_b", "vdd", "bias_p"], "enable", False),
        ("spread_inverter", "pfet_lvt", 1, 0.35, ["vdd", "spread_off"], "spread_on", False),
        ("ring_reference", "pfet_lvt", 2, 0.5,
         ["vdd", "bias_p", "vdd", "bias_n", "vdd", "bias_n", "vdd", "bias_p", "vdd"], "bias_p", True),
    ]

    unit_low = [("unit_low", "pfet_lvt", 3, 6, ["vdd", "top_o", "vdd", "top_q", "vdd"], "mod_p", True)]
    unit_high = [("unit_high", "pfet_lvt", 3, 6, ["vdd", "top_q", "vdd", "top_o", "vdd"], "mod_p", True)]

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
        ("spread_on", 33.3, [g2, q1]),
        ("enable", 31.4, [g3, q1]),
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
