import math
import re

import numpy as np

from . import measure, spice

VCTRL_LOW = 0.5
VCTRL_HIGH = 1.2
BANDS = 32
SETTLE_TIME = 4e-9
PERIODS = 6
HELD_SETTLE_TIME = 6e-9
HELD_PERIODS = 10
DECK_AGREEMENT = 1e-4
EDGE_MATCH = 2e-12
COMPARATOR_OFFSET = 5e-3


# DECK OUTPUT

TRIAL_WORD = re.compile(r"^\s*(trial|found|converged)\s+(\S+)((?:\s+\S+\s+\S+)*)\s*$")


def records(text, word):
    """Lines 'WORD INDEX key value key value ...' of a deck's log, in order, as dictionaries.

    Values are numbers except the file name; a line that starts with the word but does not parse fails.
    """
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith(word + " "):
            continue
        tokens = stripped.split()
        if len(tokens) % 2 != 0:
            raise measure.MeasurementError(f"unparsed {word} line: {stripped!r}")
        entry = {"index": _number(tokens[1], stripped)}
        for key, value in zip(tokens[2::2], tokens[3::2]):
            entry[key] = value if key == "file" else _number(value, stripped)
        found.append(entry)
    return found


def _number(value, line):
    try:
        number = float(value)
    except ValueError:
        raise measure.MeasurementError(f"{value!r} is not a number in {line!r}") from None
    if not math.isfinite(number):
        raise measure.MeasurementError(f"{value!r} in {line!r}")
    return number


# FREQUENCY OF ONE TRIAL

def clock_frequency(path, vdd, settle=SETTLE_TIME, periods=PERIODS, span=None):
    """Mean frequency of clk from its first rising edge after settle to its last, as the decks count it.

    span, the first and last edge that the deck counted, replaces that window, because the deck misses an
    edge that falls between settle and the time step after it.
    """
    data = measure.read_columns(path, 2)
    edges = measure.rising_edges(data[:, 0], data[:, 1], vdd / 2)
    if span is None:
        edges = edges[edges >= settle]
    else:
        first, last = span
        if not settle <= first < last:
            raise measure.MeasurementError(f"{path.name}: the deck counted from {first:.4g} to {last:.4g} s")
        edges = edges[(edges >= first - EDGE_MATCH) & (edges <= last + EDGE_MATCH)]
        if edges.size < 2 or abs(edges[0] - first) > EDGE_MATCH or abs(edges[-1] - last) > EDGE_MATCH:
            raise measure.MeasurementError(f"{path.name}: no edges at the deck's {first:.4g} and {last:.4g} s")
    if edges.size < periods + 1:
        raise measure.MeasurementError(f"{path.name}: {edges.size} edges after {settle * 1e9:g} ns, "
                                       f"{periods + 1} needed")
    return measure.frequency(edges)


def checked_frequencies(trials, folder, vdd, settle=SETTLE_TIME, periods=PERIODS):
    """Each trial's frequency recomputed from its waveform over the edges that the deck counted, which must
    agree with the deck's own figure."""
    for trial in trials:
        if any(key not in trial for key in ("file", "frequency", "first", "last")):
            raise measure.MeasurementError(f"trial {trial.get('index')} names no file, frequency or edges")
        f = clock_frequency(folder / trial["file"], vdd, settle, periods, (trial["first"], trial["last"]))
        if abs(f / trial["frequency"] - 1) > DECK_AGREEMENT:
            raise measure.MeasurementError(f"trial {trial['index']:.0f}: the deck counted {trial['frequency']:.6g} Hz, "
                                           f"its waveform gives {f:.6g} Hz")
        trial["frequency"] = f
    return trials


def deck_run(name, deck, corner, parameters, figures=("missing",), minutes=30):
    """A plain deck's run; every trial it was to size must have found its edges."""
    values, folder = spice.run_deck(name, deck, corner, parameters, list(figures), minutes)
    if values.get("missing", 0) != 0:
        raise measure.MeasurementError(f"{name}: {values['missing']:.0f} trials found too few clock edges")
    return values, folder, (folder / "run.log").read_text()


# BAND SEARCH

def search_band(frequency_of, target):
    """The logic's band search: five binary steps from the slowest band (31), each clearing a bit while the
    band still counts at or under the target, then the found band against its faster neighbour, keeping
    the one whose frequency at the park level is nearer the target. Band 0 is the fastest."""
    band, known = BANDS - 1, False
    for bit in reversed(range(5)):
        trial = band - (1 << bit)
        if frequency_of(trial) <= target:
            band, known = trial, True
    if band == 0:
        return 0
    own = abs(math.log(frequency_of(band) / target))
    neighbour = abs(math.log(frequency_of(band - 1) / target))
    return band - 1 if neighbour < own else band


def replay_search(trials, target):
    """The band search replayed on the frequencies that the deck's trials measured at the park level."""
    measured = {}
    for trial in trials:
        if trial["phase"] in (0, 1, 2):
            measured.setdefault(int(trial["band"]), trial["frequency"])

    def frequency_of(band):
        if band not in measured:
            raise measure.MeasurementError(f"the search for {target / 1e6:.0f} MHz never measured band {band}")
        return measured[band]

    return search_band(frequency_of, target)


def secant_result(trials, target):
    """Of the trials in the chosen band (its ends and the secant steps), the one nearest the target."""
    candidates = [trial for trial in trials if trial["phase"] in (3, 4, 5)]
    if not candidates:
        raise measure.MeasurementError(f"no trial in the chosen band for {target / 1e6:.0f} MHz")
    best = min(candidates, key=lambda trial: abs(trial["frequency"] - target))
    return best["vctrl"], best["frequency"]


def band_searches(corner, name, targets, givens=None, search=True, ends=True, secant=True):
    """Band search at the park level, the chosen band's ends and, with secant, vctrl for each target; one start.

    givens, one band or None a target, replaces the found band for the ends and the secant steps.
    """
    givens = givens or [None] * len(targets)
    if secant and not ends:
        raise ValueError("the secant steps start from the band's ends")
    parameters = {"search": int(search), "ends": int(ends), "secant": int(secant), "vctrl_low": VCTRL_LOW,
                  "vctrl_high": VCTRL_HIGH, "settle_time": SETTLE_TIME, "periods": PERIODS}
    for slot in range(3):
        target = targets[slot] if slot < len(targets) else 0
        given = givens[slot] if slot < len(givens) else None
        parameters[f"target_{slot + 1}"] = target
        parameters[f"given_{slot + 1}"] = -1 if given is None else given
    values, folder, log = deck_run(name, "osc_search.sp", corner, parameters, ("park_level", "missing"))
    trials = checked_frequencies(records(log, "trial"), folder, corner.vdd)
    found = {int(entry["index"]): int(entry["band"]) for entry in records(log, "found")}
    results = []
    for slot, target in enumerate(targets):
        own = [trial for trial in trials if abs(trial["target"] - target) < 1]
        result = {"target": target, "park": values["park_level"], "trials": own}
        if search:
            if slot not in found:
                raise measure.MeasurementError(f"{name}: the search for {target / 1e6:.0f} MHz found no band")
            replayed = replay_search(own, target)
            if replayed != found[slot]:
                raise measure.MeasurementError(f"{name}: the deck found band {found[slot]} for {target / 1e6:.0f} MHz, "
                                               f"its trials give band {replayed}")
            result["found"] = found[slot]
        chosen = givens[slot] if givens[slot] is not None else result["found"]
        result["band"] = chosen
        if ends:
            measured = {int(trial["phase"]): trial for trial in own if trial["phase"] in (3, 4)}
            if set(measured) != {3, 4} or any(int(trial["band"]) != chosen for trial in measured.values()):
                raise measure.MeasurementError(f"{name}: band {chosen} was not measured at both ends for "
                                               f"{target / 1e6:.0f} MHz")
            result["ends"] = (measured[3]["frequency"], measured[4]["frequency"])
        if secant:
            result["vctrl"], result["f_centre"] = secant_result(own, target)
        results.append(result)
    return results
