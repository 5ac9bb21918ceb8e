import math
import re
import sys
import time

import numpy as np

from . import agreement, characterise, measure, model, pump, spice

RATIO = 32
REFERENCE_PERIOD = 20e-9
DETECTOR_PERIOD = 2 * REFERENCE_PERIOD
INITIAL_ERROR = 0.5e-9
RUN_TIME = 8e-6
SETTLING_STEP = 1e-9
# At 25 ps the ten cycles at ff started 7 ps short of the intended error and corrected in lumps of about 2 ps a
# cycle that alternated; at 12.5 ps they start within 0.3 ps and step as smoothly as the settling deck.
TRANSISTOR_STEP = 12.5e-12
DIVIDER_START_EDGE = 50e-9    # ref_half rise that retimes the divider's release
TRANSISTOR_START_EDGE = 10e-9
TRANSISTOR_CYCLES = 5       # ten reference cycles
RUN_TAIL = 5e-9               # a run from lock ends this long after its last ref_half edge can fall
POWER_PERIODS = 4             # detector periods before the end of the transistor run over which power is read
SETTLING_START_EDGE = 90e-9   # first counted ref_half rise of the settling deck

# Ten cycles started in lock
LOCK_STEP = 100e-12           # either side of the settling run's static error
START_TOLERANCE = 10e-12
SEARCH_TRIALS = 4
FREQUENCY_TOLERANCE = 1e-5    # 0.4 ps of drift a detector cycle
# The mean correction of the transistor loop's response must lie within this fraction of the settling
# deck's. The paired starts take out the static error and the frequency offset, so what is left is the
# loop gain of the real ring and divider against the fitted ones (up to about 13 %) and about 0.1 ps of
# reading on each error. A correction twice or half as large, or of the other sign, lies 50 % or more away.
CORRECTION_AGREEMENT_PCT = 25

# Tolerances of the settling run by phase: tight, reltol eased with trtol=1 kept, tight
APPROACH_FROM = 1.3e-6
TAIL_FROM = 6.4e-6
TAIL_MARGIN = 5               # fewest tight detector cycles ahead of those that the lock test reads
BAND_TOP = 31
SHIFT_LIMIT = 9e-9            # the moved reference edges must stay after the early ones


# DECK OUTPUT

def pairs(text, name):
    """The number pairs of every 'name = a b' line of a log, in order; a garbled line fails."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=(.*)$", line)
        if not match:
            continue
        words = match.group(1).split()
        try:
            values = tuple(float(word) for word in words)
        except ValueError:
            values = ()
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise measure.MeasurementError(f"garbled line in the log: {line.strip()!r}")
        found.append(values)
    if not found:
        raise measure.MeasurementError(f"no '{name}' lines in the log")
    return found


def planned_stops_removed(text, stops):
    """The log without the lines that ngspice prints at each planned stop of a run.

    A stop at a planned time reads 'condition met: stop when time > T', then a doAnalyses line, then a line
    that ends in 'simulation interrupted'. Any other interruption stays in the log as an error.
    """
    kept, expected = [], 0
    for line in text.splitlines():
        match = re.search(r"condition met: stop\s+when time > (\S+)\s*$", line)
        if match:
            try:
                stop = float(match.group(1))
            except ValueError:
                raise measure.MeasurementError(f"garbled stop in the log: {line.strip()!r}") from None
            if not any(math.isclose(stop, planned, rel_tol=1e-6) for planned in stops):
                raise measure.MeasurementError(f"unplanned stop in the log: {line.strip()!r}")
            expected = 2
            continue
        if expected == 2 and line.strip().startswith("doAnalyses:"):
            expected = 1
            continue
        if expected == 1 and line.strip().endswith("simulation interrupted"):
            expected = 0
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# BAND AND VCTRL

def searched_band(trials, target):
    """The band that five binary steps keep from the first five trials: each bit stays whose band runs at
    or above the target (band 0 is fastest)."""
    if len(trials) < 5:
        raise measure.MeasurementError(f"{len(trials)} band trials, five needed for the search")
    band = 0
    for step, (code, frequency) in enumerate(trials[:5]):
        if int(code) != band + 2 ** (4 - step):
            raise measure.MeasurementError(f"band trial {int(code)} does not follow the binary search")
        if frequency >= target:
            band = int(code)
    return band


def nearest_band(trials, found, target):
    """The found band or its neighbour across the target, whichever runs nearer the target in ratio."""
    measured = {int(code): frequency for code, frequency in trials}
    if found not in measured:
        raise measure.MeasurementError(f"band {found} was not measured")
    neighbour = found + 1 if measured[found] >= target else found - 1
    if not 0 <= neighbour <= BAND_TOP:
        return found
    if neighbour not in measured:
        raise measure.MeasurementError(f"neighbour band {neighbour} was not measured")
    distance = {band: abs(math.log(measured[band] / target)) for band in (found, neighbour)}
    return neighbour if distance[neighbour] < distance[found] else found


def settled_frequency_fit(points, vctrl):
    """f, df/dv and d2f/dv2 / 2 at vctrl from the three measured points nearest it."""
    nearest = sorted(points, key=lambda point: abs(point[0] - vctrl))[:3]
    if len(nearest) < 3:
        raise measure.MeasurementError(f"{len(nearest)} tuning points, three needed for the fit")
    volts = np.array([point[0] for point in nearest]) - vctrl
    freqs = np.array([point[1] for point in nearest])
    curvature, gain, f0 = np.polyfit(volts, freqs, 2)
    return f0, gain, curvature


def oscillator_search(corner, target):
    """Preset level, band search and settled vctrl in one start of the oscillator path."""
    figures, folder = spice.run_deck("oscillator", "loop_oscillator.sp", corner, {"target": target},
                                     ["preset_level", "band_found", "band", "oscillator_trials"], minutes=20)
    log = (folder / "run.log").read_text()
    trials = pairs(log, "band_trial")
    points = pairs(log, "secant_point")
    found = searched_band(trials, target)
    band = nearest_band(trials, found, target)
    if (found, band) != (int(figures["band_found"]), int(figures["band"])):
        raise measure.MeasurementError(f"the deck chose band {figures['band']:.0f} from {figures['band_found']:.0f}, "
                                       f"the trials give {band} from {found}")
    for code, frequency in trials:
        print(f"band trial {int(code)} at {figures['preset_level']:.4f} V: {frequency / 1e6:.2f} MHz")
    for vctrl, frequency in points[1:]:
        print(f"vctrl trial {vctrl:.4f} V: {frequency / 1e6:.3f} MHz")
    vctrl, frequency = min(points, key=lambda point: abs(point[1] - target))
    if abs(frequency / target - 1) > 1e-3:
        raise measure.MeasurementError(f"band {band} reaches only {frequency / 1e6:.2f} MHz of {target / 1e6:.1f}")
    return figures["preset_level"], found, band, vctrl, points


# RUNS

def detector_errors(corner, folder, columns=6, start_edge=DIVIDER_START_EDGE):
    data = measure.read_columns(folder / "edges.txt", columns)
    time = data[:, 0]
    reference = measure.rising_edges(time, data[:, 1], corner.vdd / 2)
    feedback = measure.rising_edges(time, data[:, 3], corner.vdd / 2)
    counted = reference[reference > start_edge + DETECTOR_PERIOD / 2]
    counted = counted[counted < time[-1] - DETECTOR_PERIOD / 2]
    return counted, measure.phase_errors(counted, feedback), data


def clock_counts(corner, data):
    """Clock edges between successive feedback edges, from a saved transistor run."""
    clocks = measure.rising_edges(data[:, 0], data[:, 7], corner.vdd / 2)
    feedback = measure.rising_edges(data[:, 0], data[:, 3], corner.vdd / 2)
    return [int(np.sum((clocks > first) & (clocks <= second))) for first, second in zip(feedback[:-1], feedback[1:])]


def correction_right_sign(errors, vctrl_change):
    """True when a late feedback raised vctrl and shrank the error, or an early one lowered vctrl and raised it."""
    if errors[0] > 0:
        return bool(errors[-1] < errors[0] and vctrl_change > 0)
    if errors[0] < 0:
        return bool(errors[-1] > errors[0] and vctrl_change < 0)
    return False


def check_start(figures, errors, label, intended=INITIAL_ERROR, tolerance=0.1e-9):
    """The run must have started from the intended error, with the reference moved by a legal amount."""
    if abs(figures["shift"]) > SHIFT_LIMIT:
        raise measure.MeasurementError(f"{label}: the start needs a reference shift of {figures['shift'] * 1e9:.2f} ns")
    if abs(errors[0] - intended) > tolerance:
        raise measure.MeasurementError(f"{label}: first error {errors[0] * 1e12:.1f} ps, "
                                       f"{intended * 1e12:.1f} ps intended")


# TEN CYCLES FROM LOCK

def static_error(errors, cycles=measure.LOCK_CYCLES):
    """Signed mean of the last detector errors, positive when feedback lags."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise measure.MeasurementError(f"{errors.size} detector cycles, {cycles} needed for the static error")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise measure.MeasurementError("a detector error is not a number")
    return float(np.mean(last))


def start_offset(trials, tolerance=None):
    """The preset vctrl and the ring's fractional frequency offset from the target in the last trial of a
    deck's start; with a tolerance, an offset outside it fails."""
    if not trials:
        raise measure.MeasurementError("no frequency trials")
    vctrl, offset = trials[-1]
    if tolerance is not None and abs(offset) > tolerance:
        raise measure.MeasurementError(f"the ring starts {offset * 1e6:+.1f} ppm off the target after "
                                       f"{len(trials)} trials, {tolerance * 1e6:.0f} ppm allowed")
    return vctrl, offset


def correction_per_cycle(errors):
    """Mean change of the detector error a cycle from the first error to the last (s)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise measure.MeasurementError("a correction needs two detector errors or more")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a detector error is not a number")
    return float((errors[-1] - errors[0]) / (errors.size - 1))


def every_cycle_corrects(errors, static):
    """True when each detector cycle moves the error towards the static error, none of them past it."""
    offsets = np.asarray(errors, dtype=float) - static
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("the correction needs two finite detector errors or more")
    if offsets[0] == 0:
        return False
    sign = np.sign(offsets[0])
    return bool(np.all(np.sign(np.diff(offsets)) == -sign) and np.all(np.sign(offsets) == sign))


def correction_agreement_pct(correction, reference):
    """Distance of a correction from the reference correction, in % of the reference."""
    if not (math.isfinite(correction) and math.isfinite(reference)):
        raise measure.MeasurementError("a correction is not a number")
    if reference == 0:
        raise measure.MeasurementError("the reference correction is zero")
    return 100 * abs(correction - reference) / abs(reference)


def tolerance_phases(run_time=RUN_TIME):
    """The times at which the settling run changes its tolerances; the tight tail must cover the lock test."""
    phases = {"approach": APPROACH_FROM, "tail": TAIL_FROM}
    if not 0 < APPROACH_FROM < TAIL_FROM:
        raise measure.MeasurementError("the tolerance phases of the settling run are out of order")
    if TAIL_FROM > run_time - (measure.LOCK_CYCLES + TAIL_MARGIN) * DETECTOR_PERIOD:
        raise measure.MeasurementError(f"the tight tail from {TAIL_FROM * 1e6:.2f} us does not cover the lock test")
    return phases


def check_phases(figures, phases, step, label):
    """Each tolerance change must have come at its stop, within one maximum step after it."""
    for phase, planned in phases.items():
        reached = figures.get(f"{phase}_reached")
        if reached is None:
            raise measure.MeasurementError(f"{label}: the {phase} tolerances were never set")
        if not planned <= reached <= planned + step:
            raise measure.MeasurementError(f"{label}: the {phase} tolerances began at {reached * 1e6:.4f} us, "
                                           f"{planned * 1e6:.4f} us planned")


def settling_run(corner, trim, vctrl, points, target, step=SETTLING_STEP, name="settling"):
    """The loop with a behavioural oscillator and divider fitted at this corner around transistor halver,
    PFD, pump, filter, bias and V-I converter, from a 0.5 ns error for 8 us; also the start error that the
    divider's latency left."""
    _, gain, curvature = settled_frequency_fit(points, vctrl)
    phases = tolerance_phases()
    parameters = {"trim": trim, "vctrl": vctrl, "frequency": target, "gain": gain,
                  "curvature": curvature, "ratio": RATIO, "run_time": RUN_TIME, "step": step,
                  "initial_error": INITIAL_ERROR}
    parameters.update({f"{phase}_from": begin for phase, begin in phases.items()})
    reached = [f"{phase}_reached" for phase in phases]
    stops = list(phases.values())
    figures, folder = spice.run_deck(name, "loop_settling.sp", corner, parameters,
                                     ["start_error", "shift", *reached, "settling_done"], minutes=30,
                                     log_filter=lambda log: planned_stops_removed(log, stops))
    check_phases(figures, phases, step, name)
    counted, errors, data = detector_errors(corner, folder)
    check_start(figures, errors, name)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([counted, errors]), header="ref_half edge (s), error (s)")
    lock = measure.lock_figures(errors)
    prefix = name
    print(f"{prefix}_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"{prefix}_spread_ps = {lock['spread'] * 1e12:.2f}")
    print(f"{prefix}_drift_ps = {lock['drift'] * 1e12:.2f}")
    print(f"{prefix}_worst_error_ps = {lock['worst'] * 1e12:.1f}")
    print(f"{prefix}_vctrl_final = {data[-1, 5]:.5f}")
    print(f"{prefix}_locked = {int(lock['locked'])}")
    print(f"{prefix}_static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")
    return lock, counted, errors, figures["start_error"]


def run_stop(last_edge):
    """End of a run from lock whose last unshifted reference edge falls at last_edge. The moved edges fall up
    to SHIFT_LIMIT late; at ss a lower start's shift of 2.24 ns put its last edge past a run that ended
    RUN_TAIL after the unshifted one."""
    return last_edge + SHIFT_LIMIT + RUN_TAIL


def paired_errors(corner, folder, columns, start_edge):
    """Detector errors of the upper and lower runs of a paired start, each over TRANSISTOR_CYCLES cycles."""
    runs = []
    for name in ("edges.txt", "edges_lower.txt"):
        data = measure.read_columns(folder / name, columns)
        reference = measure.rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
        feedback = measure.rising_edges(data[:, 0], data[:, 3], corner.vdd / 2)
        counted = reference[(reference > start_edge + DETECTOR_PERIOD / 2) &
                            (reference < data[-1, 0] - RUN_TAIL / 2)]
        errors = measure.phase_errors(counted, feedback)
        if errors.size != TRANSISTOR_CYCLES:
            raise measure.MeasurementError(f"{folder.name}: {errors.size} detector cycles in {name}, "
                                           f"{TRANSISTOR_CYCLES} expected")
        runs.append((errors, data))
    return runs


def settling_cycles(corner, trim, vctrl, points, target, upper, lower, start_error):
    """The settling deck for the ten cycles alone, from the upper and then the lower error with both capacitors
    at vctrl, where its fitted oscillator runs at the target: the corrections of the settling run there. The
    deck starts as the settling run did, so it takes that run's start error instead of measuring it again."""
    _, gain, curvature = settled_frequency_fit(points, vctrl)
    stop = run_stop(SETTLING_START_EDGE + (TRANSISTOR_CYCLES - 1) * DETECTOR_PERIOD)
    parameters = {"trim": trim, "vctrl": vctrl, "frequency": target, "gain": gain,
                  "curvature": curvature, "ratio": RATIO, "run_time": stop, "step": SETTLING_STEP,
                  "initial_error": upper, "lower_error": lower, "phases": 0, "measure_start": 0,
                  "measured_start_error": start_error}
    figures, folder = spice.run_deck("settling_cycles", "loop_settling.sp", corner, parameters,
                                     ["start_error", "shift", "shift_lower", "settling_done"], minutes=15)
    (upper_errors, _), (lower_errors, _) = paired_errors(corner, folder, 6, DIVIDER_START_EDGE)
    check_start(figures, upper_errors, "settling_cycles", upper, START_TOLERANCE)
    check_start({"shift": figures["shift_lower"]}, lower_errors, "settling_cycles lower", lower, START_TOLERANCE)
    return upper_errors, lower_errors


def transistor_run(corner, band, trim, vctrl, gain, target, upper, lower):
    """Ten reference cycles of the whole transistor loop, started in lock from the upper and then the lower
    error: the ring at the target by a secant search on the preset vctrl, and the reference moved so that
    the first error is the intended one."""
    stop = run_stop(TRANSISTOR_START_EDGE + TRANSISTOR_CYCLES * DETECTOR_PERIOD)
    parameters = {"band": band, "trim": trim, "vctrl": vctrl, "run_time": stop, "step": TRANSISTOR_STEP,
                  "power_window": POWER_PERIODS * DETECTOR_PERIOD,
                  "whole": 0, "initial_error": upper, "lower_error": lower, "pair": 1, "target": target,
                  "gain": gain, "search_trials": SEARCH_TRIALS, "tolerance": FREQUENCY_TOLERANCE}
    figures, folder = spice.run_deck("transistor", "loop_transistor.sp", corner, parameters,
                                     ["supply", "start_error", "shift", "shift_lower", "start_vctrl"], minutes=60)
    trials = pairs((folder / "run.log").read_text(), "offset_trial")
    for trial_vctrl, trial_offset in trials:
        print(f"transistor start trial at {trial_vctrl:.6f} V: {trial_offset * 1e6:+.2f} ppm")
    start_vctrl, offset = start_offset(trials, FREQUENCY_TOLERANCE)
    if abs(start_vctrl - figures["start_vctrl"]) > 1e-4:
        raise measure.MeasurementError(f"the loop started at {figures['start_vctrl']:.5f} V, "
                                       f"its last trial at {start_vctrl:.5f} V")
    (upper_errors, upper_data), (lower_errors, lower_data) = paired_errors(corner, folder, 8, TRANSISTOR_START_EDGE)
    check_start(figures, upper_errors, "transistor", upper, START_TOLERANCE)
    check_start({"shift": figures["shift_lower"]}, lower_errors, "transistor lower", lower, START_TOLERANCE)
    np.savetxt(folder / "phase_errors.txt", np.column_stack([upper_errors, lower_errors]),
               header="error of the upper run (s), of the lower run (s), by detector cycle")
    counts = clock_counts(corner, upper_data) + clock_counts(corner, lower_data)
    changes = (upper_data[-1, 5] - start_vctrl, lower_data[-1, 5] - start_vctrl)
    power = -figures["supply"] * corner.vdd
    print(f"transistor_start_vctrl = {start_vctrl:.6f}")
    print(f"transistor_start_offset_ppm = {offset * 1e6:.2f}")
    print(f"transistor_counts = {min(counts)} to {max(counts)} over {len(counts)} periods")
    print(f"transistor_first_error_ps = {upper_errors[0] * 1e12:.1f}")
    print(f"transistor_last_error_ps = {upper_errors[-1] * 1e12:.1f}")
    print(f"transistor_lower_first_error_ps = {lower_errors[0] * 1e12:.1f}")
    print(f"transistor_lower_last_error_ps = {lower_errors[-1] * 1e12:.1f}")
    print(f"transistor_vctrl_change_mv = {changes[0] * 1e3:.3f} and {changes[1] * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    count_ok = len(counts) >= 2 * (TRANSISTOR_CYCLES - 1) and all(count == RATIO for count in counts)
    return (upper_errors, lower_errors), changes, count_ok


def response(upper, lower):
    """Half the difference of the upper and lower runs: the loop's response to the step alone."""
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    if upper.ndim != 1 or upper.shape != lower.shape or upper.size < 2:
        raise measure.MeasurementError("the upper and lower runs must hold the same number of errors, two or more")
    if not (np.all(np.isfinite(upper)) and np.all(np.isfinite(lower))):
        raise measure.MeasurementError("a detector error is not a number")
    return (upper - lower) / 2


def judge_ten_cycles(static, transistor, changes, count_ok, settling, modelled):
    """Every error of both runs inside the lock window, the right count, each cycle of both runs correcting
    towards the static error, and a response whose mean correction agrees with the settling deck's."""
    responses = {"transistor": response(*transistor), "settling": response(*settling), "model": response(*modelled)}
    corrections = {label: correction_per_cycle(errors) for label, errors in responses.items()}
    agreement = correction_agreement_pct(corrections["transistor"], corrections["settling"])
    model_agreement_pct = correction_agreement_pct(corrections["model"], corrections["settling"])
    model_correction_pct = correction_agreement_pct(corrections["model"], corrections["transistor"])
    in_window = bool(all(np.all(np.abs(errors) <= measure.LOCK_WINDOW) for errors in transistor))
    # Each cycle's sign is judged on the paired response, which takes out the frequency offset that both runs share.
    right_sign = (all(correction_right_sign(errors - static, change) for errors, change in zip(transistor, changes))
                  and every_cycle_corrects(responses["transistor"], 0.0))
    agrees = agreement <= CORRECTION_AGREEMENT_PCT
    for label, (upper, lower) in (("transistor", transistor), ("settling", settling), ("model", modelled)):
        print(f"{label} errors from lock (ps): upper " + " ".join(f"{error * 1e12:.2f}" for error in upper)
              + ", lower " + " ".join(f"{error * 1e12:.2f}" for error in lower))
    for label, correction in corrections.items():
        print(f"{label}_correction_ps_per_cycle = {correction * 1e12:.3f}")
    midpoint = (transistor[0] + transistor[1]) / 2
    print(f"transistor_midpoint_drift_ps = {(midpoint[-1] - midpoint[0]) * 1e12:.2f}")
    print(f"correction_agreement_pct = {agreement:.1f}")
    print(f"model_correction_agreement_pct = {model_agreement_pct:.1f}")
    print(f"model_correction_pct = {model_correction_pct:.2f}")
    print(f"transistor_in_window = {int(in_window)}")
    print(f"transistor_count_ok = {int(count_ok)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"transistor_agrees = {int(agrees)}")
    return in_window and count_ok and right_sign and agrees


def whole_run(corner, band, trim, vctrl):
    """The whole transistor loop for 8 us from a 0.5 ns error; hours of CPU a corner, so a make target."""
    parameters = {"band": band, "trim": trim, "vctrl": vctrl, "run_time": RUN_TIME, "step": TRANSISTOR_STEP,
                  "whole": 1, "initial_error": INITIAL_ERROR}
    figures, folder = spice.run_deck("whole", "loop_transistor.sp", corner, parameters,
                                     ["start_error", "shift", "supply"], minutes=600)
    _, offset = start_offset(pairs((folder / "run.log").read_text(), "offset_trial"))
    counted, errors, _ = detector_errors(corner, folder, start_edge=TRANSISTOR_START_EDGE)
    check_start(figures, errors, "whole")
    print(f"whole_start_offset_ppm = {offset * 1e6:.2f}")
    np.savetxt(folder / "phase_errors.txt", np.column_stack([counted, errors]), header="ref_half edge (s), error (s)")
    lock = measure.lock_figures(errors)
    print(f"whole_initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"whole_spread_ps = {lock['spread'] * 1e12:.2f}")
    print(f"whole_drift_ps = {lock['drift'] * 1e12:.2f}")
    print(f"whole_locked = {int(lock['locked'])}")
    print(f"whole_static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")
    print(f"whole_power_mw = {-figures['supply'] * corner.vdd * 1e3:.3f}")


def half_step_check(corner, band, trim, vctrl, points, target):
    """The settling run again with half its maximum step: the static error must move by under 5 ps, and the
    model's agreement with it by under one point."""
    full, _, full_errors, _ = settling_run(corner, trim, vctrl, points, target)
    half, _, half_errors, _ = settling_run(corner, trim, vctrl, points, target, SETTLING_STEP / 2,
                                           "settling_half_step")
    change = half["static_phase_error"] - full["static_phase_error"]
    print(f"half_step_change_ps = {change * 1e12:.2f}")
    parameters = characterise.characterise_subset(corner, band, trim, vctrl)
    binary = model.build(corner.folder / "model_build", analog=True)
    figures = []
    for errors in (full_errors, half_errors):
        modelled = model.model_step_response(parameters, band, vctrl, trim, errors[0], len(errors), ratio=RATIO,
                                             own_vctrl=True, binary=binary)
        figures.append(agreement.model_error_pct(errors, modelled, errors[0]))
    print(f"model_error_pct at the full and the half step = {figures[0]:.2f} and {figures[1]:.2f}")
    print(f"half_step_model_error_change_pct = {figures[1] - figures[0]:.2f}")


def model_agreement(corner, parameters, binary, band, trim, vctrl, errors):
    """The model's wide-gear response to the settling run's step, on parameters measured here around the loop's
    band, trim and vctrl, against the settling run's detector errors."""
    modelled = model.model_step_response(parameters, band, vctrl, trim, errors[0], len(errors), ratio=RATIO,
                                         own_vctrl=True, binary=binary)
    np.savetxt(corner.folder / "model_step.txt", np.column_stack([errors[:len(modelled)], modelled]),
               header="settling run error (s), model error (s), by detector cycle")
    print(f"model_error_pct = {agreement.model_error_pct(errors, modelled, errors[0]):.2f}")


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    target = RATIO / DETECTOR_PERIOD
    print(f"loop bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C, N = {RATIO}, target {target / 1e6:.1f} MHz")

    preset, found, band, vctrl, points = oscillator_search(corner, target)
    _, gain, _ = settled_frequency_fit(points, vctrl)
    # The pump bench's pulsed trim search, as the loop sees the pump
    trim = pump.trim_search(corner)
    print(f"preset_level_v = {preset:.4f}")
    print(f"band_found = {found}")
    print(f"band = {band}")
    print(f"vctrl_settled = {vctrl:.5f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"trim = {trim}")

    if "--whole" in sys.argv:
        whole_run(corner, band, trim, vctrl)
    elif "--half-step" in sys.argv:
        half_step_check(corner, band, trim, vctrl, points, target)
    else:
        lock, _, errors, start_error = settling_run(corner, trim, vctrl, points, target)
        static = static_error(errors)
        upper, lower = static + LOCK_STEP, static - LOCK_STEP
        print(f"ten cycles from lock: first errors {upper * 1e12:.2f} and {lower * 1e12:.2f} ps, the static "
              f"error {static * 1e12:+.2f} ps and a {LOCK_STEP * 1e12:.0f} ps step either way")
        settling = settling_cycles(corner, trim, vctrl, points, target, upper, lower, start_error)
        transistor, changes, count_ok = transistor_run(corner, band, trim, vctrl, gain, target, upper, lower)
        parameters = characterise.characterise_subset(corner, band, trim, vctrl)
        binary = model.build(corner.folder / "model_build", analog=True)
        modelled = [model.model_step_response(parameters, band, vctrl, trim, first, TRANSISTOR_CYCLES,
                                              ratio=RATIO, own_vctrl=True, binary=binary) for first in (upper, lower)]
        transistor_ok = judge_ten_cycles(static, transistor, changes, count_ok, settling, modelled)
        print(f"locked = {int(lock['locked'] and transistor_ok)}")
        print(f"static_phase_error_ps = {lock['static_phase_error'] * 1e12:.2f}")
        model_agreement(corner, parameters, binary, band, trim, vctrl, errors)

    spice.close("loop", corner, start)


if __name__ == "__main__":
    spice.guarded("loop", main)
