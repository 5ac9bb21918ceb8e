import resource
import time

import numpy as np

from . import measure, path, spice

RATIOS = range(16, 33)
DETECTOR_FREQUENCY = 25e6
TARGET_TOLERANCE = 0.005
SPREAD_TARGETS = (400e6, 600e6, 800e6)
HELD_TARGETS = (400e6, 800e6)
COLD_HIGH_SUPPLY = (-40, 1.89)
HOT_LOW_SUPPLY = (125, 1.71)
DIVIDER_RATIOS = (16, 32)
DIVIDER_FACTORS = (1.1, 1.5, 2.0)
DIVIDER_PERIODS = 2
DIVIDER_LOAD_LIMIT_PCT = 0.05
COPY_RATIO = 8
RUNAWAY_LIMIT = 0.5
SPAN_NODES = ("source_p", "source_n", "threshold_high", "threshold_low", "triangle", "centre_level", "bias_n",
              "cascode")
BALANCE_BITS = 4
BALANCE_PERIODS = 4


class Groups:
    """CPU seconds of each group of ngspice runs, for the log."""

    def __init__(self):
        self.spent = {}
        self.name = None

    def start(self, name):
        self.name, self.before = name, self._children()

    def stop(self):
        self.spent[self.name] = self._children() - self.before
        print(f"group {self.name}: {self.spent[self.name]:.1f} s CPU")

    def report(self):
        print("CPU seconds by group: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in self.spent.items()))

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


# TUNING TABLE

def tuning_table(corner, name="tuning", first=0, last=path.BANDS - 1, columns=3, deck="osc_tuning.sp"):
    """Frequency of each band at vctrl 0.5 and 1.2 V, and of band 0 at the supply, in one start."""
    parameters = {"vctrl_low": path.VCTRL_LOW, "vctrl_high": path.VCTRL_HIGH, "vctrl_top": corner.vdd,
                  "first_band": first, "last_band": last, "columns": columns,
                  "settle_time": path.SETTLE_TIME, "periods": path.PERIODS}
    values, folder, log = path.deck_run(name, deck, corner, parameters, ("park_level", "missing"))
    trials = path.checked_frequencies(path.records(log, "trial"), folder, corner.vdd)
    return table_from_trials(trials, first, last, columns), values["park_level"]


def table_from_trials(trials, first, last, columns):
    """The table rows first to last, columns 0 and 1, and band 0 at the supply; every entry exactly once."""
    table = np.full((last - first + 1, 2), np.nan)
    top = None
    for trial in trials:
        band, column = int(trial["band"]), int(trial["column"])
        if column == 2 and band == 0 and top is None:
            top = trial["frequency"]
        elif column in (0, 1) and first <= band <= last and np.isnan(table[band - first, column]):
            table[band - first, column] = trial["frequency"]
        else:
            raise measure.MeasurementError(f"tuning trial band {band}, column {column} is out of place or repeated")
    if np.any(np.isnan(table[:, :min(columns, 2)])) or (columns > 2 and top is None):
        raise measure.MeasurementError("the tuning table is incomplete")
    return table, top


def band_margin(table, target):
    """Margin in % of each band's tuning range around target +-0.5%."""
    low = target * (1 - TARGET_TOLERANCE)
    high = target * (1 + TARGET_TOLERANCE)
    return 100 * np.minimum(table[:, 1] / high - 1, 1 - table[:, 0] / low)


def coverage_margin(table):
    """The best band's margin for each ratio, and the smallest of those over all ratios."""
    margins = {ratio: float(np.max(band_margin(table, ratio * DETECTOR_FREQUENCY))) for ratio in RATIOS}
    return min(margins.values()), margins


def divider_load_shift(corner, table):
    """Shift in % of band 0's frequency at vctrl 0.5 V when the whole divider, held still, loads clk in place of
    its input devices."""
    (full, _), _ = tuning_table(corner, "divider_load", first=0, last=0, columns=1, deck="osc_divider_load.sp")
    return 100 * abs(full[0, 0] / table[0, 0] - 1)


# DIVIDER MARGIN

def correct_division(clocks, feedback, ratio, periods=DIVIDER_PERIODS):
    """True when at least periods feedback periods were seen and each spans ratio clock edges."""
    if feedback.size < periods + 1:
        return False
    counts = [np.sum((clocks > first) & (clocks <= second)) for first, second in zip(feedback[:-1], feedback[1:])]
    return all(count == ratio for count in counts)


def division_results(trials, folder, vdd, ratio):
    """Each swept frequency and whether the divider divided it correctly."""
    results = []
    for trial in trials:
        if int(trial["ratio"]) != ratio:
            raise measure.MeasurementError(f"divider trial {trial['index']:.0f} ran at N = {trial['ratio']:.0f}")
        data = measure.read_columns(folder / trial["file"], 4)
        clocks = measure.rising_edges(data[:, 0], data[:, 1], vdd / 2)
        feedback = measure.rising_edges(data[:, 2], data[:, 3], vdd / 2)
        results.append((trial["frequency"], correct_division(clocks, feedback, ratio)))
    return results


def highest_correct(results):
    """The highest frequency below which every swept frequency divided correctly, and the first that failed."""
    good, bad = None, None
    for frequency, ok in sorted(results):
        if not ok:
            bad = frequency
            break
        good = frequency
    if good is None:
        raise measure.MeasurementError("the divider failed at the lowest swept frequency")
    return good, bad


def divider_limit(corner, fastest):
    """Highest correct input frequency: a sweep at the shortest ratio, confirmed at the longest."""
    parameters = {"fastest": fastest, "ratio": DIVIDER_RATIOS[0], "confirm": 0, "periods": DIVIDER_PERIODS}
    _, folder, log = path.deck_run("divider", "osc_divider.sp", corner, parameters, ())
    results = division_results(path.records(log, "trial"), folder, corner.vdd, DIVIDER_RATIOS[0])
    if len(results) != len(DIVIDER_FACTORS):
        raise measure.MeasurementError(f"the divider sweep ran {len(results)} of {len(DIVIDER_FACTORS)} frequencies")
    for frequency, ok in results:
        print(f"divider at {frequency / 1e6:.0f} MHz, N = {DIVIDER_RATIOS[0]}: {'correct' if ok else 'wrong'}")
    good, _ = highest_correct(results)
    parameters.update(ratio=DIVIDER_RATIOS[1], confirm=good)
    _, folder, log = path.deck_run("divider_confirm", "osc_divider.sp", corner, parameters, ())
    confirmed = division_results(path.records(log, "trial"), folder, corner.vdd, DIVIDER_RATIOS[1])
    if len(confirmed) != 1 or not confirmed[0][1]:
        raise measure.MeasurementError(f"the divider fails at N = {DIVIDER_RATIOS[1]} at {good / 1e6:.0f} MHz, "
                                       f"where N = {DIVIDER_RATIOS[0]} divides")
    print(f"divider at {good / 1e6:.0f} MHz, N = {DIVIDER_RATIOS[1]}: correct")
    return good


# BAND HELD OVER TEMPERATURE AND SUPPLY

def held_band(corner, targets=HELD_TARGETS):
    """Each target's band found at one end of temperature and supply and held at the other, both ways round.

    Three starts: the search cold at high supply; hot at low supply the cold bands' ends and the hot search;
    cold again the hot bands' ends. xhigh_po carries its temperature coefficient, which ngspice drops, at both.
    """
    standing_in = corner.with_xhigh_po_coefficient()
    cold = standing_in.at(*COLD_HIGH_SUPPLY)
    hot = standing_in.at(*HOT_LOW_SUPPLY)
    cold_search = path.band_searches(cold, "held_cold", targets, ends=False, secant=False)
    cold_bands = [result["found"] for result in cold_search]
    hot_search = path.band_searches(hot, "held_hot", targets, givens=cold_bands, secant=False)
    hot_bands = [result["found"] for result in hot_search]
    cold_ends = path.band_searches(cold, "held_cold_ends", targets, givens=hot_bands, search=False, secant=False)
    rows = []
    for target, found_cold, held_hot, found_hot, held_cold in zip(targets, cold_search, hot_search, hot_search,
                                                                  cold_ends):
        rows.append({"target": target, "direction": "cold_to_hot", "band": found_cold["found"],
                     "park": found_cold["park"], "margin": held_margin(held_hot["ends"], target)})
        rows.append({"target": target, "direction": "hot_to_cold", "band": found_hot["found"],
                     "park": found_hot["park"], "margin": held_margin(held_cold["ends"], target)})
    return rows


def held_margin(ends, target):
    return float(band_margin(np.array([ends]), target)[0])


def worst_held(rows):
    if not rows:
        raise measure.MeasurementError("no held-band result")
    return min(row["margin"] for row in rows)


# SERVO WITH TRANSISTOR DECISIONS, THEN THE SPREAD WITH THE EXTREMES HELD

def servo_and_spread(corner, searches, name="spread", keep_invalid=False):
    """For each searched band and vctrl: the depth code's two searches over period runs of the triangle
    generator with its comparator, the balance search at the upper search's code, a run at the mean code and
    the found balance, then the frequency and i_copy with the integrator held at that run's extremes. One
    start, so a mismatch sample is the same die throughout.

    A target with a period run that stayed on a false operating point after its rerun, or ran away, fails. With
    keep_invalid it comes back with its reasons under invalid and no spread, and the other targets go on.
    """
    parameters = {"settle_time": path.HELD_SETTLE_TIME, "periods": path.HELD_PERIODS,
                  "balance_periods": BALANCE_PERIODS}
    for slot in range(3):
        used = slot < len(searches)
        parameters[f"target_{slot + 1}"] = searches[slot]["target"] if used else 0
        parameters[f"band_{slot + 1}"] = searches[slot]["band"] if used else -1
        parameters[f"vctrl_{slot + 1}"] = searches[slot]["vctrl"] if used else 0
    values, folder = spice.run_deck(name, "osc_spread.sp", corner, parameters, ["missing"], minutes=90)
    log = (folder / "run.log").read_text()
    trials = path.records(log, "trial")
    balance_trials = path.records(log, "balance")
    finals = path.records(log, "final")
    held = path.records(log, "held")
    converged = {int(entry["index"]): entry for entry in path.records(log, "converged")}
    balanced = {int(entry["index"]): entry for entry in path.records(log, "balanced")}
    false_points = len(path.records(log, "false_point"))
    if false_points:
        print(f"{name}: {false_points} runs started from a false operating point of xhigh_po and were rerun with "
              f"source stepping")
    if values["missing"] != sum(trial.get("accepted") != 1 for trial in held):
        raise measure.MeasurementError(f"{name}: the deck counts {values['missing']:.0f} held trials without enough "
                                       f"clock edges, its held records another number")
    results = []
    for slot in range(len(searches)):
        own = [trial for trial in trials if int(trial["target"]) == slot]
        own_balance = [trial for trial in balance_trials if int(trial["target"]) == slot]
        own_final = [trial for trial in finals if int(trial["target"]) == slot]
        decided = own + own_balance + own_final
        invalid = invalid_runs(decided, corner.vdd)
        if invalid:
            label = f"{searches[slot]['target'] / 1e6:.0f} MHz"
            if not keep_invalid:
                raise measure.MeasurementError(f"{name} at {label}: " + "; ".join(invalid))
            results.append({"invalid": invalid, "ended": [], "wrong": wrong_decisions(decided),
                            "runaway": runaway_runs(decided)})
            continue
        if slot not in converged:
            raise measure.MeasurementError(f"the depth search of target {slot} did not finish")
        code, upper_code, lower_code = replay_depth(own)
        deck = converged[slot]
        if (code, upper_code, lower_code) != (deck.get("code"), deck.get("upper_code"), deck.get("lower_code")):
            raise measure.MeasurementError(f"the deck converged to code {deck.get('code')} from "
                                           f"{deck.get('upper_code')} and {deck.get('lower_code')}, its decisions "
                                           f"give {code} from {upper_code} and {lower_code}")
        ended = ended_searches(upper_code, lower_code)
        if ended:
            if own_balance or own_final or any(int(trial["target"]) == slot for trial in held):
                raise measure.MeasurementError(f"the deck ran on after the failed depth search of target {slot}")
            if not keep_invalid:
                raise measure.MeasurementError(f"{name} at {searches[slot]['target'] / 1e6:.0f} MHz: "
                                               + "; ".join(ended))
            results.append({"invalid": [], "ended": ended, "code": code, "upper_code": upper_code,
                            "lower_code": lower_code, "wrong": wrong_decisions(decided), "runaway": []})
            continue
        if slot not in balanced:
            raise measure.MeasurementError(f"the balance search of target {slot} did not finish")
        balance = replay_balance(own_balance, upper_code, lower_code)
        deck = balanced[slot]
        if (code, balance) != (deck.get("code"), deck.get("balance")):
            raise measure.MeasurementError(f"the deck balanced code {deck.get('code')} at {deck.get('balance')}, "
                                           f"its decisions give {balance} at code {code}")
        upper, lower, centre = final_extremes(own_final, code, balance)
        sides = [trial for trial in held if int(trial["target"]) == slot]
        if any(trial.get("accepted") != 1 for trial in sides):
            raise measure.MeasurementError(f"{name}: a held trial of target {slot} found too few clock edges")
        sides = path.checked_frequencies(sides, folder, corner.vdd, path.HELD_SETTLE_TIME, path.HELD_PERIODS)
        result = spread_figures(sides, upper, lower)
        result.update(code=code, upper_code=upper_code, lower_code=lower_code, balance=balance, upper=upper,
                      lower=lower, centre=centre, offset=offset_bracket(decided), wrong=wrong_decisions(decided),
                      runaway=[], invalid=[], ended=[])
        results.append(result)
    return results


def checked_decisions(trial, what):
    if trial.get("beyond_upper") not in (0, 1) or trial.get("beyond_lower") not in (0, 1):
        raise measure.MeasurementError(f"a decision at {what} is missing or neither 0 nor 1")
    if trial.get("cleared") != 1:
        raise measure.MeasurementError(f"beyond was not low before the first strobe at {what}")
    return trial


def replay_depth(trials, bits=6):
    """The converged depth code from the trials' decisions, with the two searches' codes.

    One search keeps each bit from the top when the upper check is not beyond, the other when the lower check
    is not beyond, and a run serves both while their candidates agree. The upper candidate runs first when they
    differ. The converged code is the mean of the two, rounded down.
    """
    queue = list(trials)

    def take(code):
        if not queue:
            raise measure.MeasurementError(f"the depth search stops before its run at code {code}")
        trial = queue.pop(0)
        if trial.get("code") != code:
            raise measure.MeasurementError(f"trial code {trial.get('code')} does not follow the search, "
                                           f"{code} expected")
        return checked_decisions(trial, f"code {code}")

    upper, lower = 0, 0
    for bit in reversed(range(bits)):
        candidates = (upper + (1 << bit), lower + (1 << bit))
        runs = {code: take(code) for code in dict.fromkeys(candidates)}
        if not runs[candidates[0]]["beyond_upper"]:
            upper = candidates[0]
        if not runs[candidates[1]]["beyond_lower"]:
            lower = candidates[1]
    code = (upper + lower) // 2
    if queue:
        raise measure.MeasurementError(f"{len(queue)} trials follow the end of the depth search")
    return code, upper, lower


def ended_searches(upper_code, lower_code, bits=6):
    """A reason for each depth search that ended on code 0 or the highest code, which the logic reports as a
    failed search; such a search leaves the triangle off."""
    ends = (0, (1 << bits) - 1)
    return [f"the {side} search ended at code {code}, which the logic reports as failed"
            for side, code in (("upper", upper_code), ("lower", lower_code)) if code in ends]


def replay_balance(trials, upper_code, lower_code, bits=BALANCE_BITS):
    """The balance code that the logic's search reaches on the trials' decisions, all at the upper search's code.

    From 8, each trial sets the next bit below those kept, and its bit is kept when the upper peak that ends
    the trial is beyond, where the triangle drifts up. The balance is one above the last kept, and a search that
    keeps 0 or every bit fails, as does a depth search with either code at 0 or 63.
    """
    top = (1 << bits) - 1
    ended = ended_searches(upper_code, lower_code)
    if ended:
        raise measure.MeasurementError("; ".join(ended))
    queue = list(trials)
    kept = 0
    for bit in reversed(range(bits)):
        candidate = kept | (1 << bit)
        if not queue:
            raise measure.MeasurementError(f"the balance search stops before its trial at balance {candidate}")
        trial = queue.pop(0)
        if trial.get("balance") != candidate or trial.get("code") != upper_code:
            raise measure.MeasurementError(f"balance trial at {trial.get('balance')}, depth {trial.get('code')}, "
                                           f"does not follow the search, {candidate} at depth {upper_code} expected")
        checked_decisions(trial, f"balance {candidate}")
        if trial["beyond_upper"]:
            kept = candidate
    if queue:
        raise measure.MeasurementError(f"{len(queue)} trials follow the end of the balance search")
    if kept in (0, top):
        raise measure.MeasurementError(f"the balance search kept {kept}, which the logic reports as failed")
    return kept + 1


def final_extremes(runs, code, balance):
    """The extremes and centre level of the one run at the mean depth code and the found balance."""
    if len(runs) != 1:
        raise measure.MeasurementError(f"{len(runs)} runs at the found codes, one expected")
    run = runs[0]
    if (run.get("code"), run.get("balance")) != (code, balance):
        raise measure.MeasurementError(f"the run at the found codes read depth {run.get('code')} and balance "
                                       f"{run.get('balance')}, {code} and {balance} expected")
    checked_decisions(run, f"code {code}, balance {balance}")
    return extremes_at(runs, code)


def wrong_decisions(trials, dead_band=path.COMPARATOR_OFFSET):
    """Decisions that contradict the sampled inputs by more than the comparator's offset limit.

    upper_difference is source_p minus threshold_high and lower_difference threshold_low minus source_p, both
    just before the strobe, so a positive difference is beyond the threshold. The comparator's offset moves both
    thresholds the same way, so it turns the two differences' decisions on opposite sides of zero, each within
    the limit.
    """
    wrong = []
    for trial in trials:
        for side in ("upper", "lower"):
            difference = trial[f"{side}_difference"]
            decided = trial[f"beyond_{side}"]
            if abs(difference) > dead_band and decided != (difference > 0):
                wrong.append((int(trial["code"]), side, difference, int(decided)))
    return wrong


def offset_bracket(trials):
    """The range of comparator offsets, positive when they move both thresholds up, that agrees with every
    decision: beyond at the upper check when upper_difference exceeds the offset, and at the lower check when
    lower_difference exceeds its negative. An empty range (low above high) means that no single offset does."""
    low, high = -np.inf, np.inf
    for trial in trials:
        upper, lower = trial["upper_difference"], -trial["lower_difference"]
        if trial["beyond_upper"]:
            high = min(high, upper)
        else:
            low = max(low, upper)
        if trial["beyond_lower"]:
            low = max(low, lower)
        else:
            high = min(high, lower)
    return float(low), float(high)


def runaway_runs(trials, limit=RUNAWAY_LIMIT):
    """Codes of period runs whose source sits more than limit volts from a threshold at either strobe, where
    the triangle has left the pair's range."""
    return [int(trial["code"]) for trial in trials
            if abs(trial["upper_difference"]) > limit or abs(trial["lower_difference"]) > limit]


def nodes_outside(run, supply, nodes=SPAN_NODES):
    """The checked nodes of a period run that went above the supply or below ground, each with the level it
    reached there. A node without its span in the run's record fails."""
    outside = []
    for node in nodes:
        low, high = run.get(f"{node}_min"), run.get(f"{node}_max")
        if low is None or high is None or low > high:
            raise measure.MeasurementError(f"the period run at code {run.get('code')} reports no span of {node}")
        if high > supply:
            outside.append((node, high))
        if low < 0:
            outside.append((node, low))
    return outside


def invalid_runs(runs, supply, limit=RUNAWAY_LIMIT):
    """A reason for each period run that stayed on a false operating point after its rerun, or ran away."""
    reasons = []
    for run in runs:
        what = f"code {run.get('code', float('nan')):.0f}"
        if "balance" in run:
            what += f", balance {run['balance']:.0f}"
        outside = nodes_outside(run, supply)
        if outside:
            reasons.append(f"the period run at {what} stayed on a false operating point, "
                           + ", ".join(f"{node} at {level:.4g} V" for node, level in outside))
        if runaway_runs([run], limit):
            reasons.append(f"the period run at {what} ran away, source_p {run['upper_difference']:+.3f} V beyond "
                           f"the upper threshold and {run['lower_difference']:+.3f} V beyond the lower at the strobes")
    return reasons


def extremes_at(trials, code, key="code"):
    """The triangle's voltage at both judged reversals of the period run whose key is code, and the centre
    level."""
    for trial in trials:
        if int(trial[key]) == code:
            upper, lower, centre = trial["upper_level"], trial["lower_level"], trial["centre_level"]
            if not lower < centre < upper:
                raise measure.MeasurementError(f"at code {code} the extremes {lower:.4f} and {upper:.4f} V do not "
                                               f"straddle the centre {centre:.4f} V")
            return upper, lower, centre
    raise measure.MeasurementError(f"no period run at the converged {key} {code}")


def spread_figures(trials, upper, lower, tolerance=1e-4):
    """Centre spread and the ring's incremental gain from the two held extremes; I_ctrl is 8 times i_copy.

    Each pair source follows its gate, so it must lie between ground and the forced level.
    """
    sides = {int(trial["side"]): trial for trial in trials}
    if len(trials) != 2 or set(sides) != {0, 1}:
        raise measure.MeasurementError("a spread needs one trial at each extreme")
    high, low = sides[0], sides[1]
    for trial, level in ((high, upper), (low, lower)):
        if abs(trial["forced"] - level) > tolerance:
            raise measure.MeasurementError(f"the integrator was held at {trial['forced']:.5f} V, not at {level:.5f} V")
        if trial["copy"] <= 0:
            raise measure.MeasurementError(f"i_copy reads {trial['copy']:.3g} A")
        if not all(0 < trial.get(source, -1) < trial["forced"] for source in ("source_p", "source_n")):
            raise measure.MeasurementError(f"with the integrator held at {trial['forced']:.4f} V the pair's sources sit at "
                                           f"{trial.get('source_p', float('nan')):.4f} and "
                                           f"{trial.get('source_n', float('nan')):.4f} V, a false operating point")
    spread = measure.centre_spread_pct(high["frequency"], low["frequency"])
    gain = measure.incremental_gain(high["frequency"], low["frequency"], COPY_RATIO * high["copy"],
                                    COPY_RATIO * low["copy"])
    return {"spread": spread, "gain": gain, "f_high": high["frequency"], "f_low": low["frequency"],
            "copy": (high["copy"] + low["copy"]) / 2}


def measured(result):
    """True when the spread was measured: every period run valid and both depth searches inside their codes."""
    return not result["invalid"] and not result["ended"]


def report_wrong(corner, label, wrong):
    for code, side, difference, decided in wrong:
        print(f"wrong decision at {corner.name}, {label} MHz: code {code}, {side} reversal, peak "
              f"{abs(difference) * 1e3:.2f} mV {'beyond' if difference > 0 else 'inside'} its threshold, "
              f"comparator said {'beyond' if decided else 'inside'}")


def report_spread(corner, search, result):
    label = f"{search['target'] / 1e6:.0f}"
    print(f"band_{label} = {search['band']}")
    print(f"vctrl_{label} = {search['vctrl']:.4f}")
    if result["invalid"]:
        print(f"spread at {corner.name}, {label} MHz not measured: " + "; ".join(result["invalid"]))
        return
    if result["ended"]:
        print(f"depth_code_{label}_upper = {result['upper_code']}")
        print(f"depth_code_{label}_lower = {result['lower_code']}")
        report_wrong(corner, label, result["wrong"])
        print(f"spread at {corner.name}, {label} MHz not measured: " + "; ".join(result["ended"]))
        return
    print(f"depth_code_{label} = {result['code']}")
    print(f"depth_code_{label}_upper = {result['upper_code']}")
    print(f"depth_code_{label}_lower = {result['lower_code']}")
    print(f"balance_code_{label} = {result['balance']}")
    low, high = result["offset"]
    print(f"comparator offset at {label} MHz from the decisions: {low * 1e3:.2f} to {high * 1e3:.2f} mV"
          + ("" if low <= high else ", so no single offset explains them"))
    report_wrong(corner, label, result["wrong"])
    print(f"f_centre_{label}_mhz = {(result['f_high'] + result['f_low']) / 2e6:.2f}")
    print(f"spread_{label}_pct = {result['spread']:.4f}")
    print(f"ring_gain_{label} = {result['gain']:.3f}")


def report_decisions(results):
    right = all(not result["wrong"] for result in results)
    if not right:
        print("The comparator's decisions in the depth search contradict its inputs (listed above); the spreads "
              "are at the code that those decisions give, and no threshold was forced in their place.")
    print(f"servo_decisions_right = {int(right)}")
    print(f"servo_runs_valid = {int(bool(results) and all(not result['invalid'] for result in results))}")


# MAIN

def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    groups = Groups()
    print(f"osc bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C")

    groups.start("tuning")
    (table, fastest), park = tuning_table(corner)
    groups.stop()
    np.savetxt(corner.folder / "tuning.txt", table, header="band, f at vctrl 0.5 V (Hz), f at 1.2 V (Hz)")
    for band, (low, high) in enumerate(table):
        print(f"band {band}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    coverage, margins = coverage_margin(table)
    print(f"park_level_v = {park:.4f}")
    print(f"coverage_worst_ratio = {min(margins, key=margins.get)}")
    print(f"coverage_margin_pct = {coverage:.2f}")

    groups.start("divider_load")
    shift = divider_load_shift(corner, table)
    groups.stop()
    print(f"divider_load_shift_pct = {shift:.4f}")
    if shift > DIVIDER_LOAD_LIMIT_PCT:
        raise measure.MeasurementError(f"the divider's input devices stand for the whole divider only within "
                                       f"{DIVIDER_LOAD_LIMIT_PCT}%, and they move band 0 by {shift:.3f}%")

    groups.start("divider")
    good = divider_limit(corner, fastest)
    groups.stop()
    print(f"fastest_mhz = {fastest / 1e6:.1f}")
    print(f"divider_limit_mhz = {good / 1e6:.1f}")
    print(f"divider_margin_pct = {100 * (good / fastest - 1):.2f}")

    groups.start("held_band")
    rows = held_band(corner)
    groups.stop()
    for row in rows:
        label = f"{row['target'] / 1e6:.0f}_{row['direction']}"
        print(f"held_band_{label} = {row['band']}")
        print(f"held_band_{label}_park_v = {row['park']:.4f}")
        print(f"held_band_{label}_margin_pct = {row['margin']:.2f}")
    print(f"held_band_margin_pct = {worst_held(rows):.2f}")

    # The spread's searches run every trial and size each from the one before. Trials sized otherwise moved vctrl
    # by up to 1 mV, and the held runs' numerical noise then moved the spread at 400 MHz by 0.02 points.
    groups.start("spread_search")
    searches = path.band_searches(corner, "spread_search", SPREAD_TARGETS, park_sizing=False)
    groups.stop()
    groups.start("servo_and_spread")
    results = servo_and_spread(corner, searches, keep_invalid=True)
    groups.stop()
    for search, result in zip(searches, results):
        report_spread(corner, search, result)
    report_decisions(results)

    groups.report()
    spice.close("osc", corner, start)


if __name__ == "__main__":
    spice.guarded("osc", main)
