import math
import re

import numpy as np

DETECTOR_PERIOD = 40e-9
LOCK_CYCLES = 20
LOCK_WINDOW = 300e-12
LOCK_SPREAD = 5e-12


class MeasurementError(Exception):
    pass


# EDGES

def rising_edges(time, voltage, threshold, hysteresis=0.1):
    """Times at which voltage rises through threshold, interpolated linearly.

    An edge counts only after the signal has been below threshold - hysteresis,
    so ringing on one edge gives one crossing.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")

    edges = []
    armed = voltage[0] < threshold - hysteresis
    for index in range(1, time.size):
        if voltage[index] < threshold - hysteresis:
            armed = True
        elif armed and voltage[index - 1] < threshold <= voltage[index]:
            v0, v1 = voltage[index - 1], voltage[index]
            t0, t1 = time[index - 1], time[index]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(edges)


# PHASE ERROR

def phase_errors(reference_edges, feedback_edges, period=DETECTOR_PERIOD):
    """Signed time from each reference edge to the nearest feedback edge.

    Positive when feedback lags. Each error lies within +-period/2; a reference
    edge with no feedback edge inside that window is a missing edge and fails.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.sort(np.asarray(feedback_edges, dtype=float))
    if reference_edges.size == 0:
        raise MeasurementError("no reference edges")
    if feedback_edges.size == 0:
        raise MeasurementError("no feedback edges")

    half = period / 2
    errors = []
    for edge in reference_edges:
        index = np.searchsorted(feedback_edges, edge)
        candidates = feedback_edges[max(index - 1, 0):index + 1]
        nearest = candidates[np.argmin(np.abs(candidates - edge))]
        error = nearest - edge
        if abs(error) > half:
            raise MeasurementError(f"no feedback edge within {half * 1e9:.1f} ns of the reference edge at {edge * 1e9:.3f} ns")
        errors.append(error)
    return np.array(errors)


def lock_figures(errors, cycles=LOCK_CYCLES, window=LOCK_WINDOW, spread=LOCK_SPREAD):
    """Static phase error and lock over the last cycles detector errors.

    Locked needs every one of them inside the window and all of them within spread of one another
    (largest minus smallest), so a loop that still swings or drifts is not locked.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasurementError(f"{errors.size} detector cycles, {cycles} needed")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise MeasurementError("a detector error is not a number")
    static = abs(float(np.mean(last)))
    width = float(np.max(last) - np.min(last))
    locked = bool(np.all(np.abs(last) <= window) and width <= spread)
    return {"static_phase_error": static, "drift": float(last[-1] - last[0]), "spread": width,
            "worst": float(np.max(np.abs(last))), "locked": locked}


# FREQUENCY AND SPREAD

def frequency(edges, skip=0):
    """Mean frequency of an edge list, from the first to the last edge after skip."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges, at least 3 needed for a frequency")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasurementError("edges are not in time order")
    return (edges.size - 1) / span


def centre_spread_pct(f_high, f_low):
    """(f_high - f_low) / f_centre in %, f_centre being their mean; negative if the two are swapped."""
    if not (math.isfinite(f_high) and math.isfinite(f_low)) or f_high <= 0 or f_low <= 0:
        raise MeasurementError("spread needs two positive frequencies")
    return 100.0 * (f_high - f_low) / ((f_high + f_low) / 2)


def incremental_gain(f_high, f_low, i_high, i_low):
    """(df/f)/(dI/I) of the ring between two control currents."""
    if i_high == i_low:
        raise MeasurementError("incremental gain needs two different currents")
    df = (f_high - f_low) / ((f_high + f_low) / 2)
    di = (i_high - i_low) / ((i_high + i_low) / 2)
    return df / di


# NGSPICE OUTPUT

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_figures(text, names):
    """Values of the named 'name = value' lines of an ngspice log; each must be present once and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                raise MeasurementError(f"{name} reads {value!r}, not a number") from None
            if not math.isfinite(number):
                raise MeasurementError(f"{name} is {value}")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing from the log: " + ", ".join(missing))
    errors = log_errors(text)
    if errors:
        raise MeasurementError("the log reports an error: " + errors[0].strip())
    return found


def log_errors(text):
    """Error lines of an ngspice log, leaving out those of a gmin or source stepping that completed.

    ngspice prints the failed attempts of a stepping that then finds the operating point; those are recovered.
    """
    errors, provisional, stepping = [], [], False
    for line in text.splitlines():
        lowered = line.lower()
        if "starting" in lowered and "stepping" in lowered:
            stepping = True
        elif "stepping completed" in lowered:
            provisional, stepping = [], False
        elif re.search(r"\berror\b", lowered) or "timestep too small" in lowered or "interrupted" in lowered:
            (provisional if stepping else errors).append(line)
    return errors + provisional


def read_columns(path, columns):
    """An ngspice wrdata file as an array of the given number of columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"cannot read {path}: {problem}") from None
    if data.shape[1] != columns or data.shape[0] < 2:
        raise MeasurementError(f"{path} has shape {data.shape}, {columns} columns expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    return data
