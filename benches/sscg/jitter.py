import math
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, path, spice

TARGET = 800e6
CENTRE_TOLERANCE = 0.01


# BAND AND CONTROL VOLTAGE

def band_search(corner, target=TARGET):
    """Band and vctrl for the target from the oscillator path's search deck, in one start."""
    (search,) = path.band_searches(corner, "search", [target])
    frequency = search["f_centre"]
    if abs(frequency / target - 1) > CENTRE_TOLERANCE:
        raise measure.MeasurementError(f"band {search['band']} reached {frequency / 1e6:.1f} MHz, "
                                       f"not {target / 1e6:.0f} MHz")
    return {"band": search["band"], "vctrl": search["vctrl"], "frequency": frequency}


# CHARGE KICKS

KICKS_PER_NODE = 24
KICK_SPACING = 5
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 5e-12
DOUBLED_POSITIONS = (0, 6, 12, 18)
STEPS_PER_CYCLE = 200
RELEASE_SETTLE = 24e-9  # the drawn ring's period settles over about 10 ns after release
REFERENCE_CYCLES = 16
SETTLE_CYCLES = 2
WINDOW_EDGES = 2
NODES = (1, 2, 3)
SIGNALS = ("phase1", "phase2", "phase3", "clk")


def plan_kicks(start, period, per_node=KICKS_PER_NODE, spacing=KICK_SPACING, charge=KICK_CHARGE,
               doubled=DOUBLED_POSITIONS):
    """Kick times: each node in turn gets per_node kicks, spacing cycles apart and stepping 1/per_node of a
    cycle further each time, then node 1 gets kicks of twice the charge at the doubled positions."""
    kicks = []
    sequence = [(node, position, charge) for node in NODES for position in range(per_node)]
    sequence += [(1, position, 2 * charge) for position in doubled]
    for count, (node, position, amount) in enumerate(sequence):
        time = start + (count * spacing + (position + 0.5) / per_node) * period
        kicks.append({"node": node, "position": position, "charge": amount, "time": time})
    return kicks


def kick_sources(kicks, half_width=KICK_HALF_WIDTH):
    """One current source into each phase port, a triangle of the kick's charge for each kick."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for kick in (kick for kick in kicks if kick["node"] == node):
            peak = kick["charge"] / half_width
            t = kick["time"]
            points.append(f"{t - half_width:.6e} 0 {t:.6e} {peak:.6e} {t + half_width:.6e} 0")
        lines.append(f"Ikick{node} 0 phase{node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def kick_shift(edges, time, period, settle=SETTLE_CYCLES, window=WINDOW_EDGES):
    """Delay of one signal's edges caused by a kick at time: the mean of the first window edges from settle
    cycles after the kick, less that of the last window edges before it, less the whole cycles between."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < time][-window:]
    after = edges[edges > time + settle * period][:window]
    if before.size < window or after.size < window:
        raise measure.MeasurementError(f"too few edges around the kick at {time * 1e9:.3f} ns")
    difference = after.mean() - before.mean()
    return difference - round(difference / period) * period


def kick_responses(edge_lists, kicks, period, reference="clk"):
    """Each kick's position in the cycle after the reference's rising edge, in cycles, and the delay of the
    edges it caused, the mean over the signals; the signals' spread, and the delay read one cycle earlier, are
    returned as checks."""
    responses = []
    for kick in kicks:
        shifts = [kick_shift(edge_lists[name], kick["time"], period) for name in edge_lists]
        early = [kick_shift(edge_lists[name], kick["time"], period, settle=SETTLE_CYCLES - 1) for name in edge_lists]
        clock = np.asarray(edge_lists[reference])
        previous = clock[clock < kick["time"]]
        if previous.size == 0:
            raise measure.MeasurementError(f"no {reference} edge before the kick at {kick['time'] * 1e9:.3f} ns")
        position = ((kick["time"] - previous[-1]) / period) % 1.0
        responses.append({**kick, "x": position, "delay": float(np.mean(shifts)), "early": float(np.mean(early)),
                          "spread": float(np.max(shifts) - np.min(shifts))})
    return responses


def sensitivity(responses, period):
    """Impulse sensitivity h = dphi/dq in rad/C at each kick; a later edge is a phase lag, so h < 0 there.
    Gamma is h times the charge scale q_max."""
    for response in responses:
        if response["charge"] <= 0:
            raise measure.MeasurementError("a kick of no charge")
        response["h"] = -2 * math.pi * response["delay"] / period / response["charge"]
    return responses


def periodic_interpolation(x, values, grid):
    """Linear interpolation of samples at cycle positions x (in [0, 1)) onto grid, wrapping at the cycle's end."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.size < 2 or x.shape != values.shape[:1]:
        raise measure.MeasurementError("an interpolation needs two samples or more, one value each")
    if np.any((x < 0) | (x >= 1)) or np.unique(x).size != x.size:
        raise measure.MeasurementError("cycle positions must be distinct and in [0, 1)")
    order = np.argsort(x)
    x, values = x[order], values[order]
    wrapped_x = np.concatenate([[x[-1] - 1], x, [x[0] + 1]])
    wrapped = np.concatenate([values[-1:], values, values[:1]])
    if wrapped.ndim == 1:
        return np.interp(grid, wrapped_x, wrapped)
    return np.stack([np.interp(grid, wrapped_x, column) for column in wrapped.T], axis=-1)


# NOISE FILES

def read_raw(file):
    """The vectors of an ngspice binary raw file of real data, by name."""
    try:
        data = file.read_bytes()
    except OSError as problem:
        raise measure.MeasurementError(f"cannot read {file}: {problem}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{file.name} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1])
                continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        reading = key.strip() == "Variables"
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasurementError(f"{file.name} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise measure.MeasurementError(f"{file.name}: {len(names)} names for {count} real variables expected")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{file.name} holds {values.size} numbers, {count * points} expected")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def device_spectra(vectors):
    """The frequency grid, and each device's total and flicker output noise, from one noise analysis."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise measure.MeasurementError("a noise file without its frequency or output spectrum")
    totals, flicker = {}, {}
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        if name.startswith("onoise."):
            device, _, part = name[len("onoise."):].rpartition(".")
            if part in MOS_PARTS:
                if part == "1overf":
                    flicker[device] = values
                continue
            totals[name[len("onoise."):]] = values
        elif name.startswith("onoise_"):
            device = name[len("onoise_"):]
            if device.endswith("_1overf"):
                flicker[device[:-len("_1overf")]] = values
            elif not device.endswith("_thermal"):
                totals[device] = values
    if not totals:
        raise measure.MeasurementError("a noise file names no device")
    negative = [device for device, total in totals.items() if np.any(total < 0)]
    if negative:
        raise measure.MeasurementError(f"{negative[0]} gives negative noise, which the ISF cannot weigh")
    spectra = {}
    for device, total in totals.items():
        flick = flicker.get(device, np.zeros_like(total))
        spectra[device] = (np.clip(total - flick, 0, None), flick)
    if abs(sum(total.sum() for total in totals.values()) / vectors["onoise_spectrum"].sum() - 1) > 1e-3:
        raise measure.MeasurementError("the devices' noise does not add up to the output spectrum")
    return vectors["frequency"], spectra


def device_block(device):
    """The bench's top-level instance that holds a device."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else "bench"


def device_class(device):
    """The kit model of a device, or the element kind where there is none."""
    tail = device.split(".")[-1]
    if device.startswith("m.") and tail.startswith("m"):
        return tail[1:].replace("sky130_fd_pr__", "")
    return {"r": "resistor", "d": "diode", "q": "bipolar"}.get(device[:1].lower(), "other")


# KICKED TRANSIENT AND NOISE RUN

ISF_DECK = "jitter_isf.sp"
BIAS_POINTS = 16
VCTRL_DELTA = 5e-3
NOISE_START = 1e3
NOISE_STOP = 1e9
PER_DECADE = 2
GAIN_DELTA = 10e-3


def isf_run(corner, search, per_node=KICKS_PER_NODE):
    """The kicked transient and the noise analyses at its unkicked points, one start."""
    period = 1 / search["frequency"]
    reference_time = RELEASE_SETTLE
    start = reference_time + (REFERENCE_CYCLES + 2) * period
    kicks = plan_kicks(start, period, per_node=per_node)
    stop = kicks[-1]["time"] + (KICK_SPACING + REFERENCE_CYCLES) * period
    folder = spice.deck_folder(corner, "isf")
    (folder / "kicks.spice").write_text(kick_sources(kicks))
    parameters = {"band": search["band"], "vctrl": search["vctrl"], "step": period / STEPS_PER_CYCLE,
                  "stop": stop, "reference_time": reference_time, "points": BIAS_POINTS,
                  "vctrl_delta": VCTRL_DELTA, "per_decade": PER_DECADE, "noise_start": NOISE_START,
                  "noise_stop": NOISE_STOP, "gain_delta": GAIN_DELTA, "gain_stop": start - period}
    values, folder = spice.run_deck("isf", ISF_DECK, corner, parameters, ["noise_points", "gain_runs"], minutes=20)
    if int(values["gain_runs"]) != 2:
        raise measure.MeasurementError(f"the deck made {values['gain_runs']:.0f} gain runs, 2 planned")
    if int(values["noise_points"]) != BIAS_POINTS:
        raise measure.MeasurementError(f"the deck ran noise at {values['noise_points']:.0f} points, "
                                       f"{BIAS_POINTS} planned")
    log = (folder / "run.log").read_text()
    if "Using KLU" in log:
        raise measure.MeasurementError("the noise analyses ran on KLU, which breaks .noise")
    return {"kicks": kicks, "folder": folder, "log": log, "period": period, "start": start, "stop": stop,
            "reference_time": reference_time}


# TRANSIENT READING

LEVEL_AGREEMENT = 5e-3
DRIFT_LIMIT = 2e-4
LINEARITY_LIMIT = 0.1
SETTLING_LIMIT = 0.05
GRID = 480


def read_edges(folder, vdd):
    """Rising mid-supply edges of each phase port and of clk in the kicked transient."""
    data = measure.read_columns(folder / "isf.txt", 2 * len(SIGNALS))
    time = data[:, 0]
    return {name: measure.rising_edges(time, data[:, 2 * index + 1], vdd / 2) for index, name in enumerate(SIGNALS)}, data


def fitted_period(edges, first, last):
    """Period of a least-squares line through the edges between first and last."""
    chosen = np.asarray(edges)[(edges >= first) & (edges <= last)]
    if chosen.size < 4:
        raise measure.MeasurementError(f"{chosen.size} edges between {first * 1e9:.2f} and {last * 1e9:.2f} ns")
    return float(np.polyfit(np.arange(chosen.size), chosen, 1)[0])


def reference_periods(edges, run):
    """The unkicked period before the first kick and after the last, which must agree."""
    period = run["period"]
    before = fitted_period(edges["clk"], run["reference_time"], run["start"] - period)
    tail_start = run["kicks"][-1]["time"] + (KICK_SPACING - 1) * period
    after = fitted_period(edges["clk"], tail_start, run["stop"])
    if abs(after / before - 1) > DRIFT_LIMIT:
        raise measure.MeasurementError(f"the unkicked period moved from {before * 1e12:.3f} to {after * 1e12:.3f} ps "
                                       "over the kicked run")
    return before, after


def ring_gain(log, folder, vdd, run, centre):
    """df/dvctrl in Hz/V from the two unkicked runs either side of vctrl, over the reference window; the
    kicked run's own frequency must lie between theirs."""
    entries = path.records(log, "gain")
    if [int(entry["index"]) for entry in entries] != [0, 1]:
        raise measure.MeasurementError(f"the deck reported {len(entries)} gain runs, 2 expected")
    frequencies = []
    for entry in entries:
        data = measure.read_columns(folder / entry["file"], 2)
        edges = measure.rising_edges(data[:, 0], data[:, 1], vdd / 2)
        frequencies.append(1 / fitted_period(edges, run["reference_time"], run["start"] - run["period"]))
    low, high = frequencies
    if not low < centre < high:
        raise measure.MeasurementError(f"the ring ran at {low / 1e6:.3f}, {centre / 1e6:.3f} and {high / 1e6:.3f} MHz "
                                       "for a rising vctrl")
    return (high - low) / (entries[1]["vctrl"] - entries[0]["vctrl"]), frequencies


def settling(responses, limit=SETTLING_LIMIT):
    """Worst change of a kick's delay between reading it one cycle early and on time, as a fraction of the
    largest delay; a ring whose amplitude still moves fails."""
    peak = max(abs(response["delay"]) for response in responses)
    if peak <= 0:
        raise measure.MeasurementError("no kick moved the edges")
    worst = max(abs(response["early"] - response["delay"]) for response in responses) / peak
    if worst > limit:
        raise measure.MeasurementError(f"a kick's delay still moved by {100 * worst:.1f}% of the peak "
                                       f"{SETTLE_CYCLES} cycles after it")
    return worst


def linearity(responses, limit=LINEARITY_LIMIT):
    """Worst difference between each doubled kick's response and twice the single kicks' at its position on
    node 1, as a fraction of the largest doubled single response."""
    singles = [response for response in responses if response["node"] == 1 and response["charge"] == KICK_CHARGE]
    doubled = [response for response in responses if response["charge"] != KICK_CHARGE]
    if not doubled or len(singles) < 2:
        raise measure.MeasurementError("the linearity kicks are missing")
    x = [response["x"] for response in singles]
    h = [response["h"] for response in singles]
    scale = max(abs(value) for value in h)
    worst = 0.0
    for response in doubled:
        expected = float(periodic_interpolation(x, h, np.array([response["x"]]))[0])
        worst = max(worst, abs(response["h"] - expected) / scale)
    if worst > limit:
        raise measure.MeasurementError(f"a kick of twice the charge moved the phase {100 * worst:.0f}% of the peak "
                                       "away from twice a single kick's")
    return worst


# BIAS POINTS

def check_cycle(log, reference_time, period):
    """The deck's cycle of bias points must start after reference_time and last one period within 1%."""
    entries = path.records(log, "cycle")
    if len(entries) != 1:
        raise measure.MeasurementError(f"the deck reported {len(entries)} cycles of bias points, 1 expected")
    start, end = entries[0]["start"], entries[0]["end"]
    if start < reference_time or abs((end - start) / 8 / period - 1) > 0.01:
        raise measure.MeasurementError(f"the bias points' cycle runs from {start * 1e9:.3f} to {end * 1e9:.3f} ns "
                                       f"over 8 periods of {period * 1e12:.1f} ps")
    return start


def bias_points(log, data, vdd, points=BIAS_POINTS):
    """The deck's points of the cycle, checked against the waveform, and the held currents' gain with vctrl."""
    entries = path.records(log, "point")
    held = path.records(log, "held")
    if [int(entry["index"]) for entry in entries] != list(range(points)) or len(held) != 2 * points:
        raise measure.MeasurementError(f"the deck reported {len(entries)} points and {len(held)} held "
                                       f"operating points for {points} points")
    time = data[:, 0]
    result = []
    for index, entry in enumerate(entries):
        for node in NODES:
            level = entry[f"phase{node}"]
            wave = float(np.interp(entry["time"], time, data[:, 2 * node - 1]))
            if not -0.1 <= level <= vdd + 0.1 or abs(level - wave) > LEVEL_AGREEMENT:
                raise measure.MeasurementError(f"point {index}: phase{node} read {level:.4f} V, "
                                               f"the waveform gives {wave:.4f} V")
        pair = sorted((line for line in held if int(line["index"]) == index), key=lambda line: line["shift"])
        if [line["shift"] for line in pair] != [0, 1] or pair[1]["vctrl"] <= pair[0]["vctrl"]:
            raise measure.MeasurementError(f"point {index} lacks its two held operating points")
        for line in pair:
            for node in NODES:
                if abs(line[f"phase{node}"] - entry[f"phase{node}"]) > 1e-3:
                    raise measure.MeasurementError(f"point {index}: phase{node} was not held at its level")
        delta = pair[1]["vctrl"] - pair[0]["vctrl"]
        gains = [(pair[1][f"current{port}"] - pair[0][f"current{port}"]) / delta for port in (1, 2, 3, 4)]
        result.append({"x": index / points, "time": entry["time"], "currents": [pair[0][f"current{port}"]
                       for port in (1, 2, 3)], "gains": gains})
    return result


# NOISE BY DEVICE
# A ring device's noise enters its phase port directly, so its thermal part is taken as white at its level at
# 1 MHz and its flicker part above 1 MHz follows its slope there. Higher up the held ports also see noise
# through the devices' capacitances, which belongs to the noise near the ring's harmonics and not to the
# offset frequency. The control current's noise is taken as measured, because the bias nodes' poles near
# 30 MHz filter it before it reaches the ring.

WHITE_OFFSET = 1e6

def noise_tables(log, folder, points=BIAS_POINTS):
    """Thermal and flicker noise current of every device at each port and point, as arrays
    [port, point, frequency], and the frequency grid."""
    entries = path.records(log, "noise")
    files = {(int(entry["index"]), int(entry["port"])): entry["file"] for entry in entries}
    expected = {(index, port) for index in range(points) for port in (1, 2, 3, 4)}
    if set(files) != expected or len(entries) != len(expected):
        raise measure.MeasurementError(f"the deck wrote {len(entries)} noise files, {len(expected)} expected")
    grid, tables, seen = None, {}, {}
    for (index, port), name in sorted(files.items()):
        frequency, spectra = device_spectra(read_raw(folder / name))
        if grid is None:
            grid = frequency
        elif frequency.shape != grid.shape or np.any(np.abs(frequency / grid - 1) > 1e-9):
            raise measure.MeasurementError(f"{name} has another frequency grid")
        for device, (thermal, flicker) in spectra.items():
            seen[device] = seen.get(device, 0) + 1
            table = tables.setdefault(device, np.zeros((2, 4, points, grid.size)))
            table[0, port - 1, index] = thermal
            table[1, port - 1, index] = flicker
    missing = [device for device, count in seen.items() if count != len(files)]
    if missing:
        raise measure.MeasurementError(f"{missing[0]} is missing from some noise files")
    return grid, tables


def whitened(table, grid, offset=WHITE_OFFSET):
    """A device's noise table with its thermal part held at its level at offset, and its flicker part
    above offset following its slope there."""
    white = int(np.argmin(np.abs(np.log(grid / offset))))
    if abs(grid[white] / offset - 1) > 1e-6 or white < 1:
        raise measure.MeasurementError(f"the noise grid has no point at {offset:g} Hz and one below it")
    table = table.copy()
    table[0] = table[0][..., white:white + 1]
    upper, lower = table[1][..., white], table[1][..., white - 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where((upper > 0) & (lower > 0), np.log(upper / lower) / np.log(grid[white] / grid[white - 1]), -1)
    table[1][..., white + 1:] = upper[..., None] * (grid[white + 1:] / grid[white]) ** np.minimum(slope, -0.5)[..., None]
    return table


# PHASE NOISE BY SOURCE

REACH_FLOOR = 1e-2
ROUTE_AGREEMENT = 10.0
GAIN_AGREEMENT = 1.5
KINDS = ("thermal", "flicker")


def cycle_grid(size=GRID):
    return (np.arange(size) + 0.5) / size


def node_isf(responses, grid):
    """Each node's single-kick sensitivity interpolated onto the cycle grid, as [node, grid]."""
    rows = []
    for node in NODES:
        singles = [response for response in responses if response["node"] == node and
                   response["charge"] == KICK_CHARGE]
        rows.append(periodic_interpolation([r["x"] for r in singles], [r["h"] for r in singles], grid))
    return np.array(rows)


def frequency_noise(table, h, points, grid, frequency):
    """Squared angular-frequency noise (rad/s)^2/Hz of one device by kind, at each frequency, and its route.

    A device whose noise reaches one phase port alone is the ring's own: its white part adds every cycle
    position's h^2 S, and its flicker moves slowly, so it adds h sqrt(S) over the cycle before squaring
    (the cyclostationary form). A device that reaches several ports feeds the ring's current: its noise adds
    over ports and cycle as h sqrt(S) signed by the held current's gain with vctrl, then is squared.
    """
    x = np.array([point["x"] for point in points])
    phase_reach = table[:, :3].max(axis=(0, 2, 3))
    if phase_reach.max() <= 0:
        return "none", np.zeros((2, table.shape[-1]))
    reached = [port for port in range(3) if phase_reach[port] >= REACH_FLOOR * phase_reach.max()]
    result = np.zeros((2, table.shape[-1]))
    if len(reached) == 1:
        port = reached[0]
        table = whitened(table, frequency)
        for kind in range(2):
            spectrum = periodic_interpolation(x, table[kind, port], grid)
            if kind == 0:
                result[kind] = np.mean(h[port][:, None] ** 2 * spectrum, axis=0)
            else:
                result[kind] = np.mean(h[port][:, None] * np.sqrt(spectrum), axis=0) ** 2
        return "ring", result
    for kind in range(2):
        total = np.zeros(table.shape[-1])
        for port in range(3):
            signs = np.sign([point["gains"][port] for point in points])
            amplitude = periodic_interpolation(x, signs[:, None] * np.sqrt(table[kind, port]), grid)
            total += np.mean(h[port][:, None] * amplitude, axis=0)
        result[kind] = total ** 2
    return "control", result


def copy_route(table, points, gain):
    """The same noise carried as a current at i_copy through the ring's measured gain df/dvctrl over
    di_copy/dvctrl, as (rad/s)^2/Hz by kind."""
    copy_gain = np.mean([point["gains"][3] for point in points])
    if copy_gain == 0:
        raise measure.MeasurementError("i_copy does not move with vctrl")
    return (2 * math.pi * gain / copy_gain) ** 2 * table[:, 3].mean(axis=1)


def contributions(tables, h, points, grid, gain, frequency):
    """Each device's frequency noise by kind, the route it took, and the cross-check of the two routes for
    the devices that reach i_copy and the ring alike."""
    found = []
    checked = {"isf": 0.0, "copy": 0.0, "devices": 0}
    for device, table in tables.items():
        route, values = frequency_noise(table, h, points, grid, frequency)
        if route == "none":
            continue
        if route == "control":
            carried = copy_route(table, points, gain)
            ratio = carried.sum() / values.sum() if values.sum() > 0 else math.inf
            if 1 / ROUTE_AGREEMENT <= ratio <= ROUTE_AGREEMENT:
                checked["isf"] += values[:, 0].sum()
                checked["copy"] += carried[:, 0].sum()
                checked["devices"] += 1
                route, values = "current", carried
        for kind, name in enumerate(KINDS):
            found.append({"device": device, "class": device_class(device), "block": device_block(device),
                          "route": route, "kind": name, "omega": values[kind]})
    return found, checked


def isf_gain(h, points, grid):
    """The ring's angular-frequency gain with vctrl that the ISF and the held currents predict, rad/s/V."""
    x = np.array([point["x"] for point in points])
    total = 0.0
    for port in range(3):
        gains = periodic_interpolation(x, np.array([point["gains"][port] for point in points]), grid)
        total += float(np.mean(h[port] * gains))
    return total


def checked_gain_ratio(predicted, gain, limit=GAIN_AGREEMENT):
    """The ISF's predicted angular gain over 2 pi times the transient's df/dvctrl, which must agree within
    limit either way, so that a scale error of the ISF or of the held currents fails."""
    if gain <= 0:
        raise measure.MeasurementError(f"the ring's df/dvctrl is {gain:.4g} Hz/V")
    ratio = predicted / (2 * math.pi * gain)
    if not 1 / limit <= ratio <= limit:
        raise measure.MeasurementError(f"the ISF predicts {ratio:.3f} times the ring's measured gain with vctrl")
    return ratio


ROUTE_NAMES = {"ring": "ring node", "control": "control current", "current": "control current"}


def by_source(found, frequency):
    """One-sided phase-noise spectrum S_phi (rad^2/Hz) of each source: route, device class and kind."""
    sources = {}
    for entry in found:
        key = f"{ROUTE_NAMES[entry['route']]} {entry['class']} {entry['kind']}"
        sources[key] = sources.get(key, 0) + entry["omega"] / (2 * math.pi * frequency) ** 2
    return sources


# PERIOD JITTER

LOW_BOUND = 5e3
TAIL_FACTOR = 200


def period_jitter(frequency, s_phi, carrier, low=LOW_BOUND):
    """rms period jitter in s of a phase-noise spectrum S_phi (one-sided, rad^2/Hz) given on a frequency grid:
    the integral of S_phi |1 - exp(j 2 pi f T)|^2 from low upwards, over (2 pi f0)^2. The spectrum is
    interpolated log-log and extended below by its first slope and above by its last, or as 1/f^2 where that
    falls more slowly; above TAIL_FACTOR f0 the tail is taken whole."""
    frequency = np.asarray(frequency, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if frequency.ndim != 1 or frequency.shape != s_phi.shape or frequency.size < 2:
        raise measure.MeasurementError("a phase-noise spectrum needs two frequencies or more, one value each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasurementError("the frequency grid must rise from above zero")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0) or not carrier > 0:
        raise measure.MeasurementError("a phase-noise spectrum must be finite and not negative")
    if not np.any(s_phi > 0):
        return 0.0
    floor = s_phi[s_phi > 0].min() * 1e-30
    log_f, log_s = np.log(frequency), np.log(np.maximum(s_phi, floor))
    top_slope = min((log_s[-1] - log_s[-2]) / (log_f[-1] - log_f[-2]), -2.0)

    def spectrum(f):
        log = np.log(f)
        inside = np.interp(log, log_f, log_s)
        below = log_s[0] + (log - log_f[0]) * (log_s[1] - log_s[0]) / (log_f[1] - log_f[0])
        above = log_s[-1] + (log - log_f[-1]) * top_slope
        return np.exp(np.where(log < log_f[0], below, np.where(log > log_f[-1], above, inside)))

    period = 1 / carrier
    split, top = carrier / 100, TAIL_FACTOR * carrier
    low_part = np.geomspace(low, split, 4000)
    high_part = np.linspace(split, top, 400 * TAIL_FACTOR)
    variance = 0.0
    for f in (low_part, high_part):
        weight = 4 * np.sin(math.pi * f * period) ** 2
        variance += np.trapezoid(spectrum(f) * weight, f)
    variance += 2 * spectrum(np.array([top]))[0] * top / (-top_slope - 1)
    return math.sqrt(variance) / (2 * math.pi * carrier)


# REPORT

JUDGED_CORNER = "ss"
CELLS = ("bias", "vi_converter", "oscillator", "output_buffer")
PLOT_OFFSETS = (LOW_BOUND, 400e6)
REPORT_OFFSET = 1e6


def phase_noise_table(folder, frequency, sources):
    """L(f) in dBc/Hz of each source and their total, written for the plot."""
    names = sorted(sources)
    total = sum(sources.values())
    columns = [frequency] + [10 * np.log10(np.maximum(sources[name], 1e-300) / 2) for name in names]
    columns.append(10 * np.log10(total / 2))
    header = "generated by python3 -m benches.sscg.jitter; L(f) in dBc/Hz\nfrequency | " + " | ".join(names + ["total"])
    np.savetxt(folder / "phase_noise.txt", np.column_stack(columns), header=header)
    return folder / "phase_noise.txt"


def report(corner, search, responses, periods, checks, gain_ratio, checked, sources, frequency, carrier):
    print(f"band {search['band']}, vctrl {search['vctrl']:.4f} V, {search['frequency'] / 1e6:.2f} MHz in the search; "
          f"df/dvctrl {search['gain'] / 1e6:.1f} MHz/V from unkicked runs {GAIN_DELTA * 1e3:g} mV either side")
    print(f"unkicked period {periods[0] * 1e12:.3f} ps before the kicks, {periods[1] * 1e12:.3f} ps after")
    singles = [r for r in responses if r["charge"] == KICK_CHARGE]
    print(f"{len(singles)} kicks of {KICK_CHARGE * 1e15:g} fC, {KICK_SPACING} cycles apart, trap at "
          f"{STEPS_PER_CYCLE} steps a cycle; largest edge delay {max(abs(r['delay']) for r in singles) * 1e12:.3f} ps, "
          f"largest spread over the ports {max(r['spread'] for r in singles) * 1e15:.1f} fs")
    print(f"twice the charge: worst departure from twice the response {100 * checks[0]:.1f}% of the peak")
    print(f"settling: a kick's delay read one cycle early differs by at most {100 * checks[1]:.2f}% of the peak")
    for node in NODES:
        h = np.array([r["h"] for r in singles if r["node"] == node]) * 1e-15
        print(f"isf phase{node}: rms {np.sqrt(np.mean(h ** 2)):.4f} rad/fC, mean {np.mean(h):.4f} rad/fC, "
              f"peak {h.max():.4f} / {h.min():.4f} rad/fC")
    print(f"gain check: the ISF and held currents predict {gain_ratio:.3f} times the transient's df/dvctrl")
    if checked["devices"]:
        print(f"route check: {checked['devices']} devices reach i_copy and the ring; their thermal frequency noise "
              f"through i_copy is {checked['copy'] / checked['isf']:.3f} times that through the ISF")
    print(f"flicker bound {LOW_BOUND / 1e3:g} kHz, the spreading gear's loop bandwidth: the loop tracks the ring's "
          "phase below it, and the period weighting makes the figure move with the bound's logarithm only")
    at = np.argmin(np.abs(frequency - REPORT_OFFSET))
    variances, groups = {}, {}
    for name in sorted(sources):
        jitter = period_jitter(frequency, sources[name], carrier)
        variances[name] = jitter ** 2
        group = " ".join(name.split()[:2] + name.split()[-1:])
        groups[group] = groups.get(group, 0) + jitter ** 2
        if sources[name][at] > 0:
            level = f"{10 * np.log10(sources[name][at] / 2):.1f} dBc/Hz"
        else:
            level = "none"
        print(f"source {name.replace(' ', '_')}: L({frequency[at] / 1e6:g} MHz) {level}, "
              f"period jitter {jitter * 1e12:.4f} ps")
    total = sum(sources.values())
    figure = math.sqrt(sum(variances.values()))
    summed = period_jitter(frequency, total, carrier)
    lower = math.sqrt(sum(period_jitter(frequency, spectrum, carrier, low=LOW_BOUND / 10) ** 2
                          for spectrum in sources.values()))
    print(f"total L({frequency[at] / 1e6:g} MHz) {10 * np.log10(total[at] / 2):.1f} dBc/Hz")
    print(f"period_jitter_ps = {figure * 1e12:.4f}")
    print("sum by source, root of the summed squares: " + ", ".join(
        f"{group} {math.sqrt(variance) * 1e12:.3f} ps" for group, variance in sorted(groups.items())) +
        f"; the summed spectrum gives {summed * 1e12:.4f} ps, and the flicker bound at {LOW_BOUND / 1e4:g} kHz "
        f"{lower * 1e12:.4f} ps")
    print("period jitter is an estimate from simulated sensitivities (charge kicks in a noiseless transient) "
          "and device noise (.noise at held points of the cycle), not a noise simulation")
    if abs(summed / figure - 1) > 0.02:
        raise measure.MeasurementError("the sources' jitter does not add up to that of their summed spectrum")
    return figure


def largest_devices(found, frequency, carrier, count=8):
    """The devices whose noise adds most to the period jitter, for the design notes."""
    shares = {}
    for entry in found:
        key = (entry["device"], entry["route"])
        shares[key] = shares.get(key, 0) + period_jitter(frequency, entry["omega"] / (2 * math.pi * frequency) ** 2,
                                                         carrier) ** 2
    for (device, route), variance in sorted(shares.items(), key=lambda item: -item[1])[:count]:
        print(f"device {device} ({ROUTE_NAMES[route]}): {math.sqrt(variance) * 1e12:.3f} ps")


def plot(table, target, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lines = table.read_text().splitlines()
    names = lines[1].lstrip("# ").split(" | ")[1:]
    data = np.loadtxt(table)
    chosen = (data[:, 0] >= PLOT_OFFSETS[0] * 0.99) & (data[:, 0] <= PLOT_OFFSETS[1] * 1.01)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for column, name in enumerate(names, start=1):
        if name != "total" and np.max(data[chosen, column] - data[chosen, -1]) < -20:
            continue
        style = {"color": "black", "linewidth": 1.4} if name == "total" else {"linewidth": 0.8}
        axes.semilogx(data[chosen, 0], data[chosen, column], label=name, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="major", color="0.9", linewidth=0.5)
    axes.legend(fontsize=5, loc="upper right")
    axes.set_title(f"Ring phase noise by source at {corner}, 800 MHz, drawn oscillator; an estimate from ISF and .noise",
                   fontsize=8)
    figure.text(0.01, 0.005, "generated by python3 -m benches.sscg.jitter plot from the jitter bench's run folder",
                fontsize=5, color="0.4")
    figure.tight_layout()
    figure.savefig(target)


# BENCH

def missing_cells(netlist):
    """The bench's cells that a netlist does not define."""
    defined = {line.split()[1].lower() for line in netlist.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return [cell for cell in CELLS if cell not in defined]


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    print(f"jitter bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C")
    if corner.name != JUDGED_CORNER:
        missing = missing_cells(corner.netlist.read_text())
        if missing:
            raise measure.MeasurementError("the netlist lacks " + ", ".join(missing))
        print(f"jitter bench runs at the slow corner alone; at {corner.name} it checked that the netlist holds "
              f"{', '.join(CELLS)} and ran nothing, because the row is judged at {JUDGED_CORNER} only")
        spice.close("jitter", corner, start)
        return

    search = band_search(corner)
    run = isf_run(corner, search)
    edges, data = read_edges(run["folder"], corner.vdd)
    periods = reference_periods(edges, run)
    responses = sensitivity(kick_responses(edges, run["kicks"], periods[0]), periods[0])
    worst = linearity(responses)
    settled = settling(responses)

    gain, sides = ring_gain(run["log"], run["folder"], corner.vdd, run, 1 / periods[0])
    search["gain"] = gain
    check_cycle(run["log"], run["reference_time"], periods[0])
    points = bias_points(run["log"], data, corner.vdd)
    frequency, tables = noise_tables(run["log"], run["folder"])
    grid = cycle_grid()
    h = node_isf(responses, grid)
    gain_ratio = checked_gain_ratio(isf_gain(h, points, grid), search["gain"])
    found, checked = contributions(tables, h, points, grid, search["gain"], frequency)
    sources = by_source(found, frequency)
    carrier = 1 / periods[0]
    report(corner, search, responses, periods, (worst, settled), gain_ratio, checked, sources, frequency, carrier)
    largest_devices(found, frequency, carrier)
    table = phase_noise_table(run["folder"], frequency, sources)
    print(f"phase noise by source in {table}")
    spice.close("jitter", corner, start)


if __name__ == "__main__":
    if sys.argv[1:2] == ["plot"]:
        folder = Path(sys.argv[2]) if len(sys.argv) > 2 else spice.ROOT / "build" / "benches" / "jitter-ss" / "isf"
        plot(folder / "phase_noise.txt", spice.ROOT / "doc" / "phase_noise_ss.png", "ss")
    else:
        spice.guarded("jitter", main)
