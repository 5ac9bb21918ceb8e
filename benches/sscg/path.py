import math
import os

from . import measure, spice
from .stimulus import bits, levels, steps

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


def checked_reuse(trials):
    """Each trial names its own run's waveform, or that of an earlier trial at the park level in the same band."""
    runs = {trial.get("file"): trial for trial in trials if trial.get("file") == f"search_{trial['index']:.0f}.txt"}
    for trial in trials:
        first = runs.get(trial.get("file"))
        if first is None:
            raise measure.MeasurementError(f"trial {trial['index']:.0f} names {trial.get('file')!r}, which no trial ran")
        if first is not trial and (first["index"] > trial["index"] or max(first["phase"], trial["phase"]) > 2
                                   or first["band"] != trial["band"] or first["vctrl"] != trial["vctrl"]):
            raise measure.MeasurementError(f"trial {trial['index']:.0f} reuses the run of trial {first['index']:.0f}, "
                                           f"which measured another band or level")
    return trials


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


def band_searches(corner, name, targets, givens=None, search=True, ends=True, secant=True, park_sizing=True):
    """Band search at the park level, the chosen band's ends and, with secant, vctrl for each target; one start.

    givens, one band or None a target, replaces the found band for the ends and the secant steps. With
    park_sizing the deck runs each band at the park level once and sizes the runs from those bands.
    """
    givens = givens or [None] * len(targets)
    if secant and not ends:
        raise ValueError("the secant steps start from the band's ends")
    parameters = {"search": int(search), "ends": int(ends), "secant": int(secant), "vctrl_low": VCTRL_LOW,
                  "vctrl_high": VCTRL_HIGH, "settle_time": SETTLE_TIME, "periods": PERIODS,
                  "park_sizing": int(park_sizing)}
    for slot in range(3):
        target = targets[slot] if slot < len(targets) else 0
        given = givens[slot] if slot < len(givens) else None
        parameters[f"target_{slot + 1}"] = target
        parameters[f"given_{slot + 1}"] = -1 if given is None else given
    values, folder, log = deck_run(name, "osc_search.sp", corner, parameters, ("park_level", "missing"))
    trials = checked_frequencies(checked_reuse(records(log, "trial")), folder, corner.vdd)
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


# FIRST-CUT PATH DECK
# The loop bench still builds its oscillator path from these, one trial per ngspice start.

BIAS_CURRENT = 10e-6
LOAD_FARADS = 100e-15
VCTRL_PRESET = 0.85
BALANCE_CENTRE = 8
RUN_RELEASE = 1e-9
START_TIME = 5e-9
CYCLES = 18
SKIPPED_EDGES = 4


def oscillator_deck(band, vctrl, spread_on=0, triangle="", stop=40e-9, ratio=32, analysis=None, probes=False,
                    ring_run=1, step=25e-12, lean=False):
    """The oscillator path with its real loads: bias, V-I, the oscillator, triangle generator, buffer into
    100 fF, and the divider held still as the clock's load. vctrl is the filter's node, forced by the
    bench. triangle replaces the idle triangle generator's codes when given. With probes, zero-volt
    ammeters sit in i_copy, mod_p and mod_n between the oscillator and the triangle generator.
    lean replaces the idle triangle generator by its input diode alone, for the many tuning runs."""
    codes = [("enable", 1), ("spread_on", spread_on), ("divider_run", 0)]
    codes += bits("band", band, 5) + bits("ratio", ratio, 6)
    if not triangle:
        codes += [("ramp_up", 0), ("triangle_run", 0), ("centre", 1), ("triangle_strobe", 0)]
        codes += bits("depth", 0, 6) + bits("balance", BALANCE_CENTRE, 4)
    if probes:
        probe_lines = "Vcopy_probe i_copy_t i_copy 0\nVmod_p_probe mod_p mod_p_t 0\nVmod_n_probe mod_n mod_n_t 0"
        copy_net, mod_nets = "i_copy_t", "mod_p_t mod_n_t"
    else:
        probe_lines, copy_net, mod_nets = "", "i_copy", "mod_p mod_n"
    options = ".option method=trap xmu=0.49" if not ring_run else ".option method=trap"
    # The ring is released from its stopped state at 1 ns, so it starts at once and the same way every run.
    run_line = steps("run", [RUN_RELEASE], 0) if ring_run else levels([("run", 0)])
    if lean:
        triangle_block = f"XMcopy_diode {copy_net} {copy_net} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=32 mult=32"
    else:
        triangle_block = (f"Xtriangle {copy_net} ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0\n"
                          f"+ balance3 balance2 balance1 balance0 triangle_strobe {mod_nets} beyond vdd 0 triangle_generator")
    if analysis is None:
        analysis = f"""
.tran 10p {stop:.4e} 0 {step:.3e}
.control
run
wrdata clk.txt v(clk)
meas tran supply avg i(vdd) from={stop / 2:.4e} to={stop:.4e}
print supply
.endc"""
    return f"""
{options}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias vbench bias_in {BIAS_CURRENT}
Vvctrl vctrl 0 {vctrl}
Vhalf ref_half 0 0
{levels(codes)}
{run_line}
{triangle}

Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
{probe_lines}
{triangle_block}
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 {LOAD_FARADS}
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider

{analysis}
"""


def frequency(corner, name, band, vctrl, figures=(), expected=None, **options):
    """Frequency of the shaper's clock at one band and vctrl.

    The first four edges after 5 ns are left out as the ring's start. With an expected frequency the run
    lasts about eighteen of its cycles, and once more twice as long if that left fewer than ten edges.
    """
    if expected is not None:
        options["stop"] = START_TIME + CYCLES / expected
    for attempt in range(2):
        values, folder = spice.run(name, f"oscillator path {name}", corner,
                                   oscillator_deck(band, vctrl, **options), ["supply", *figures], minutes=10)
        data = measure.read_columns(folder / "clk.txt", 2)
        edges = measure.rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
        edges = edges[edges > START_TIME][SKIPPED_EDGES:]
        if edges.size >= 10 or expected is None:
            break
        options["stop"] = 2 * options["stop"]
    f = measure.frequency(edges)
    return (f, values) if figures else f


def band_search(corner, target):
    """Five-step binary band search at the preset vctrl, as the logic runs it (band 0 is fastest)."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        f = frequency(corner, f"{corner.name}_band_{trial}", trial, VCTRL_PRESET, lean=True, expected=target)
        print(f"band trial {trial} at {corner.name}: {f / 1e6:.2f} MHz")
        if f >= target:
            band = trial
    return band
