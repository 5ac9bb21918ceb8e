import math
import time

import numpy as np

from . import measure, path, spice

TARGET = 800e6
SEARCH_DECK = "jitter_search.sp"
CENTRE_TOLERANCE = 0.01


# BAND AND CONTROL VOLTAGE

def band_search(corner, target=TARGET):
    """Band and vctrl for the target from the oscillator cell's own search deck, in one start, and the
    frequency's slope with vctrl in the chosen band from its two trials nearest the target."""
    parameters = {"search": 1, "ends": 1, "secant": 1, "vctrl_low": path.VCTRL_LOW, "vctrl_high": path.VCTRL_HIGH,
                  "settle_time": path.SETTLE_TIME, "periods": path.PERIODS, "park_sizing": 1,
                  "target_1": target, "target_2": 0, "target_3": 0, "given_1": -1, "given_2": -1, "given_3": -1}
    values, folder, log = path.deck_run("search", SEARCH_DECK, corner, parameters, ("park_level", "missing"))
    trials = path.checked_frequencies(path.checked_reuse(path.records(log, "trial")), folder, corner.vdd)
    found = [int(entry["band"]) for entry in path.records(log, "found")]
    if len(found) != 1:
        raise measure.MeasurementError(f"the search deck reported {len(found)} bands for one target")
    band = path.replay_search(trials, target)
    if band != found[0]:
        raise measure.MeasurementError(f"the search deck found band {found[0]}, its trials give band {band}")
    vctrl, frequency = path.secant_result(trials, target)
    if abs(frequency / target - 1) > CENTRE_TOLERANCE:
        raise measure.MeasurementError(f"band {band} reached {frequency / 1e6:.1f} MHz, not {target / 1e6:.0f} MHz")
    in_band = [trial for trial in trials if trial["phase"] in (3, 4, 5)]
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "gain": band_gain(in_band, target)}


def band_gain(trials, target):
    """df/dvctrl in Hz/V from the two trials of distinct vctrl nearest the target."""
    ordered = sorted(trials, key=lambda trial: abs(trial["frequency"] - target))
    for second in ordered[1:]:
        if abs(second["vctrl"] - ordered[0]["vctrl"]) > 1e-6:
            return (second["frequency"] - ordered[0]["frequency"]) / (second["vctrl"] - ordered[0]["vctrl"])
    raise measure.MeasurementError("the chosen band has no two trials at distinct vctrl")


# CHARGE KICKS

KICKS_PER_NODE = 24
KICK_SPACING = 5
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 5e-12
DOUBLED_POSITIONS = (0, 6, 12, 18)
STEPS_PER_CYCLE = 200
RELEASE_SETTLE = 16e-9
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
    edges it caused, the mean over the signals; the signals' spread is returned as a check."""
    responses = []
    for kick in kicks:
        shifts = [kick_shift(edge_lists[name], kick["time"], period) for name in edge_lists]
        clock = np.asarray(edge_lists[reference])
        previous = clock[clock < kick["time"]]
        if previous.size == 0:
            raise measure.MeasurementError(f"no {reference} edge before the kick at {kick['time'] * 1e9:.3f} ns")
        position = ((kick["time"] - previous[-1]) / period) % 1.0
        responses.append({**kick, "x": position, "delay": float(np.mean(shifts)),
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

def read_raw(path):
    """The vectors of an ngspice binary raw file of real data, by name."""
    try:
        data = path.read_bytes()
    except OSError as problem:
        raise measure.MeasurementError(f"cannot read {path}: {problem}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path.name} is not a binary raw file")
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
        raise measure.MeasurementError(f"{path.name} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise measure.MeasurementError(f"{path.name}: {len(names)} names for {count} real variables expected")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{path.name} holds {values.size} numbers, {count * points} expected")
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
    spectra = {}
    for device, total in totals.items():
        flick = flicker.get(device, np.zeros_like(total))
        spectra[device] = (np.clip(total - flick, 0, None), flick)
    if abs(sum(total.sum() for total in totals.values()) / vectors["onoise_spectrum"].sum() - 1) > 1e-3:
        raise measure.MeasurementError("the devices' noise does not add up to the output spectrum")
    return vectors["frequency"], spectra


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
                  "noise_stop": NOISE_STOP}
    values, folder = spice.run_deck("isf", ISF_DECK, corner, parameters, ["noise_points"], minutes=20)
    if int(values["noise_points"]) != BIAS_POINTS:
        raise measure.MeasurementError(f"the deck ran noise at {values['noise_points']:.0f} points, "
                                       f"{BIAS_POINTS} planned")
    log = (folder / "run.log").read_text()
    return {"kicks": kicks, "folder": folder, "log": log, "period": period, "start": start, "stop": stop,
            "reference_time": reference_time}
