import re
import time

from . import measure, osc, path, spice, spread
from .stimulus import bits, levels, steps

DECK = "oscillator_spread.sp"
TARGET = 800e6
RUN_RELEASE = 1e-9
SECANT_STEPS = 4
SEARCH_TOLERANCE = 1e-3
SERVO_STEPS = 3
HELD_TOLERANCE = 0.005
SIDES = {0: "centre", 1: "upper", -1: "lower"}

# The search starts from the reference that sinks about I_vi at the filter's park level at tt (23.5 uA), where
# the loop's band search runs; the V-I output's mirror gives 3% more than its reference.
START_CURRENT = 22.8e-6

# The triangle generator's currents as its fixed ratios to i_copy. Each pair tail has 16 units against a bias
# diode of 8 fed by 8 of the 32 copy units, so the centre current at each input is i_copy/2. At each threshold
# the sources differ by one threshold string at i_copy/32, which drives its share of i_copy/32 through the sixteen
# degeneration units, and the pair's outputs differ by twice that. Where a string's last unit is longer than the
# others, the held extremes take the mean of the two thresholds on either side of the centre, which gives the
# same spread.
RESISTOR_WIDTH = 1.38
UNIT_LENGTH = 11.2
THRESHOLD_UNITS = 10
DEGENERATION_UNITS = 16
EXTRA_LENGTHS = {"high": 0, "low": 0}    # added to the last unit of each threshold string


def xhigh_po_ohms(width, length):
    """Nominal resistance of the kit's xhigh_po by drawn width and length in um: the body's sheet resistance over
    the effective length and width, and a head at each end."""
    if width < 0.69 or length <= 0.0592:
        raise ValueError(f"xhigh_po of w {width} and l {length} um is outside the model's form used here")
    effective_width = width - 0.056
    head = 188.2 / (effective_width + 1.41)
    return 2 * head + 2000 * (length - 0.0592) / effective_width


def string_ohms(extra_length):
    unit = xhigh_po_ohms(RESISTOR_WIDTH, UNIT_LENGTH)
    return (THRESHOLD_UNITS - 1) * unit + xhigh_po_ohms(RESISTOR_WIDTH, UNIT_LENGTH + extra_length)


def threshold_ratio(high=EXTRA_LENGTHS["high"], low=EXTRA_LENGTHS["low"]):
    """mod_p - mod_n over i_copy between the two thresholds, halved: the mean of the two strings over the
    degeneration string, doubled by the pair, at i_copy/32."""
    degeneration = DEGENERATION_UNITS * xhigh_po_ohms(RESISTOR_WIDTH, UNIT_LENGTH)
    return (string_ohms(high) + string_ohms(low)) / degeneration / 32


CENTRE_RATIO = 16 / 32
THRESHOLD_RATIO = threshold_ratio()
CASCODE_RATIO = 1 / 32


def held_currents(copy, side):
    """The currents wanted at mod_p and mod_n for i_copy at one side: 0 centre, 1 upper, -1 lower extreme."""
    if side not in SIDES:
        raise measure.MeasurementError(f"side {side!r} is none of {sorted(SIDES)}")
    if not copy > 0:
        raise measure.MeasurementError(f"i_copy reads {copy!r} A")
    return (copy * (CENTRE_RATIO + side * THRESHOLD_RATIO / 2),
            copy * (CENTRE_RATIO - side * THRESHOLD_RATIO / 2))


def check_held(trial, tolerance=HELD_TOLERANCE):
    """The trial's averaged currents must be its side's ratios of its own i_copy: the difference within
    tolerance of the threshold's, and the mean within tolerance of the centre's."""
    try:
        side, copy, mod_p, mod_n = int(trial["side"]), trial["copy"], trial["mod_p"], trial["mod_n"]
    except (KeyError, TypeError, ValueError):
        raise measure.MeasurementError(f"trial {trial.get('index')} lacks its side or currents") from None
    want_p, want_n = held_currents(copy, side)
    difference = (mod_p - mod_n) - (want_p - want_n)
    mean = (mod_p + mod_n) / 2 - (want_p + want_n) / 2
    if abs(difference) > tolerance * THRESHOLD_RATIO * copy:
        raise measure.MeasurementError(f"trial {trial.get('index', 0):.0f} held mod_p - mod_n at "
                                       f"{(mod_p - mod_n) / copy:.5f} of i_copy, not {side * THRESHOLD_RATIO:.5f}")
    if abs(mean) > tolerance * CENTRE_RATIO * copy:
        raise measure.MeasurementError(f"trial {trial.get('index', 0):.0f} held the inputs' mean at "
                                       f"{(mod_p + mod_n) / 2 / copy:.5f} of i_copy, not {CENTRE_RATIO:.5f}")
    return (mod_p - mod_n) / copy


def held_spread(trials):
    """Centre spread and the ring's incremental gain from one upper and one lower held trial."""
    sides = {}
    for trial in trials:
        side = int(trial.get("side", 0))
        if side in sides or side not in (1, -1):
            raise measure.MeasurementError("a spread needs one trial at each extreme")
        sides[side] = trial
    if set(sides) != {1, -1}:
        raise measure.MeasurementError("a spread needs one trial at each extreme")
    high, low = sides[1], sides[-1]
    if not high["mod_p"] - high["mod_n"] > 0 > low["mod_p"] - low["mod_n"]:
        raise measure.MeasurementError("the upper extreme does not sink more at mod_p than at mod_n, "
                                       "or the lower one less")
    for trial in (high, low):
        check_held(trial)
    spread_pct = measure.centre_spread_pct(high["frequency"], low["frequency"])
    gain = measure.incremental_gain(high["frequency"], low["frequency"], osc.COPY_RATIO * high["copy"],
                                    osc.COPY_RATIO * low["copy"])
    return {"spread": spread_pct, "gain": gain, "f_high": high["frequency"], "f_low": low["frequency"],
            "copy": (high["copy"] + low["copy"]) / 2}


def chosen_trial(trials, band, start, target):
    """Of the chosen band's trial at the start current and the secant steps, the one nearest the target."""
    candidates = [trial for trial in trials if trial["phase"] in (0, 1, 2) and int(trial["band"]) == band
                  and abs(trial["current"] / start - 1) < 1e-9][:1]
    candidates += [trial for trial in trials if trial["phase"] == 3]
    if not candidates or any(int(trial["band"]) != band for trial in candidates):
        raise measure.MeasurementError(f"no trial in band {band} at the start current, or a step in another band")
    return min(candidates, key=lambda trial: abs(trial["frequency"] / target - 1))


def stimulus_lines():
    codes = [("enable", 1), ("spread_on", 1)] + bits("band", 31, 5)
    return levels(codes) + "\n" + steps("run", [RUN_RELEASE], 0) + "\n"


def load_lines(netlist):
    """The output buffer's cell, where the netlist does not already define it."""
    if re.search(r"^\s*\.subckt\s+output_buffer\b", netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        return "* the netlist defines output_buffer\n"
    return f".include {spice.ROOT / 'analog' / 'output_buffer.sp'}\n"


def run_search_and_held(corner, name="oscillator"):
    parameters = {"target": TARGET, "start_current": START_CURRENT, "centre_ratio": CENTRE_RATIO,
                  "threshold_ratio": THRESHOLD_RATIO, "cascode_ratio": CASCODE_RATIO, "servo_steps": SERVO_STEPS,
                  "secant_steps": SECANT_STEPS, "tolerance": SEARCH_TOLERANCE,
                  "settle_time": path.HELD_SETTLE_TIME, "periods": path.HELD_PERIODS}
    folder = spice.deck_folder(corner, name)
    (folder / "stimulus.spice").write_text(stimulus_lines())
    (folder / "loads.spice").write_text(load_lines(corner.netlist))
    text = spice.set_parameters((spice.ROOT / "benches" / DECK).read_text(), parameters)
    values, folder = spice.simulate(name, folder, text, ["missing"], minutes=20)
    if values["missing"] != 0:
        raise measure.MeasurementError(f"{name}: {values['missing']:.0f} trials found too few clock edges")
    log = (folder / "run.log").read_text()
    trials = path.checked_frequencies(path.records(log, "trial"), folder, corner.vdd, path.HELD_SETTLE_TIME,
                                      path.HELD_PERIODS)
    found = path.records(log, "found")
    chosen = path.records(log, "chosen")
    if len(found) != 1 or len(chosen) != 1:
        raise measure.MeasurementError(f"{name}: the search did not finish")
    return trials, int(found[0]["band"]), chosen[0]["current"]


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    print(f"oscillator bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C")
    print(f"held currents from the triangle generator's fixed ratios to the cell's own i_copy: centre "
          f"{CENTRE_RATIO:.4f} at each input (pair tails of 16 units against a bias diode of 8 fed by 8 of 32 copy "
          f"units), difference {THRESHOLD_RATIO:.6f} at the servo's threshold (the mean of the threshold strings, ten "
          f"units each, the last {EXTRA_LENGTHS['high']:g} and {EXTRA_LENGTHS['low']:g} um longer above and below, at i_copy/32 across "
          f"sixteen degeneration units, doubled by the pair), {THRESHOLD_RATIO / osc.COPY_RATIO:.6f} of I_ctrl")
    print(f"band and control current from a binary band search at a reference of {START_CURRENT * 1e6:.1f} uA and "
          f"secant steps on the reference, in one start; frequencies from clk's rising edges over at least "
          f"{path.HELD_PERIODS} periods after {path.HELD_SETTLE_TIME * 1e9:.0f} ns, recounted from each waveform")

    trials, band, current = run_search_and_held(corner)
    replayed = path.replay_search(trials, TARGET)
    if replayed != band:
        raise measure.MeasurementError(f"the deck found band {band}, its trials give band {replayed}")
    best = chosen_trial(trials, band, START_CURRENT, TARGET)
    if not (best["vi"] > 0 and best["copy"] > 0):
        raise measure.MeasurementError(f"trial {best['index']:.0f} read i_vi {best['vi']:.3g} A and i_copy "
                                       f"{best['copy']:.3g} A")
    if abs(best["current"] / current - 1) > 1e-9:
        raise measure.MeasurementError(f"the deck chose {current:.6g} A, its trials give {best['current']:.6g} A")
    held = [trial for trial in trials if trial["phase"] in (4, 5)]
    if any(int(trial["band"]) != band or abs(trial["current"] / current - 1) > 1e-9 for trial in held):
        raise measure.MeasurementError("a held trial ran at another band or control current")
    for trial in trials:
        print(f"trial {trial['index']:.0f}: {SIDES[int(trial['side'])]}, band {trial['band']:.0f}, reference "
              f"{trial['current'] * 1e6:.3f} uA, i_vi {trial['vi'] * 1e6:.3f} uA, i_copy {trial['copy'] * 1e6:.3f} uA, "
              f"mod_p {trial['mod_p'] * 1e6:.4f} uA, mod_n {trial['mod_n'] * 1e6:.4f} uA, "
              f"{trial['frequency'] / 1e6:.2f} MHz")
    result = held_spread(held)
    for trial in held:
        print(f"held {SIDES[int(trial['side'])]}: (mod_p - mod_n)/i_copy {check_held(trial):+.6f}")

    centre = spread.check_centre(result)
    print(f"band_800 = {band}")
    print(f"i_vi_800_ua = {best['vi'] * 1e6:.4f}")
    print(f"i_copy_800_ua = {result['copy'] * 1e6:.4f}")
    print(f"f_search_800_mhz = {best['frequency'] / 1e6:.3f}")
    print(f"f_centre_800_mhz = {centre / 1e6:.3f}")
    print(f"f_high_800_mhz = {result['f_high'] / 1e6:.3f}")
    print(f"f_low_800_mhz = {result['f_low'] / 1e6:.3f}")
    print(f"ring_gain_800 = {result['gain']:.3f}")
    print(f"spread_800_pct = {result['spread']:.4f}")
    spice.close("oscillator", corner, start)


if __name__ == "__main__":
    spice.guarded("oscillator", main)
