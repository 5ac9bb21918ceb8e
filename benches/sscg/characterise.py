import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import charge, measure, spice
from .measure import MeasurementError

COMMAND = "python3 -m benches.sscg.characterise"
FILE_NAME = "model_parameters.txt"
SUBSET_FILE_NAME = "model_parameters_subset.txt"
NODE_SETS = "nodeset.spice"

BANDS = 32
TRIM_CODES = 32
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.2
SPREAD_TARGET = 600e6
GAIN_STEP = 0.02
DIVIDER_LOAD_LIMIT = 1e-3
EDGE_PERIODS = 3
RING_PERIODS = 8
PARK_TOLERANCE = 0.01
WAKE_TOLERANCE = 0.01
HOT = 125.0
WINDOW_LIMIT = 2.4e-9
WINDOW_STEPS = 5
LATENCY_PERIOD = 2.5e-9
LATENCY_RATIO = 16
DIVIDER_REQUEST = 35e-9
HALF_PERIOD = 768 * 20e-9
RELEASE = 1e-6
UPPER_REVERSAL = RELEASE + HALF_PERIOD / 2
LOWER_REVERSAL = UPPER_REVERSAL + HALF_PERIOD
DEPTH_TRIAL = 60
BALANCE_CENTRE = 8
BALANCE_TRIALS = (12, 4)
BALANCE_RELEASES = (RELEASE, 19e-6, 37e-6)
BALANCE_FALL = 8e-6
BALANCE_SETTLED = 4e-6
HELD_COPY_TOLERANCE = 0.01
HELD_CENTRE_TOLERANCE = 0.02
OFFSET_RANGE = 4e-3
OFFSET_STEPS = 3
GRID_INTERVAL = 100e-12
CHARGE_CODES = (0, 1, 2, 4, 8, 15, 16, 23, 24, 31)
CHARGE_FIT_LIMIT = 20e-18
# The summer's copy output carries I_ctrl/8 (one sink unit against eight); I_ctrl is taken from it.
COPY_RATIO = 8
SUBSET_SPAN = 0.1
CURVE_POINTS = 3

# Name and number of values of every key, in file order; None marks a single value, "K" the vctrl points, "*"
# any number from CURVE_POINTS on, and another key's name as many values as that key holds.
KEYS = [("corner", None), ("vdd_v", None), ("temp_c", None), ("vco_vctrl_v", "K")]
KEYS += [(f"vco_band_{band}_hz", "K") for band in range(BANDS)]
KEYS += [("ring_gain", None), ("preset_level_v", None), ("preset_settle_s", None),
         ("filter_c1_f", None), ("filter_c2_f", None), ("filter_zero_wide_ohm", None),
         ("filter_zero_spread_ohm", None), ("pump_wide_up_a", None), ("pump_wide_down_a", None),
         ("pump_trim_step_a", None), ("pump_spread_up_a", None), ("pump_spread_down_a", None),
         ("pump_net_charge_c", TRIM_CODES), ("pfd_reset_width_s", None), ("pump_curve_trim", None),
         ("pump_wide_skew_s", "*"), ("pump_wide_charge_c", "pump_wide_skew_s"),
         ("pump_spread_skew_s", "*"), ("pump_spread_charge_c", "pump_spread_skew_s"), ("in_window_threshold_s", None),
         ("halver_delay_s", None), ("divider_latency_s", None), ("vctrl_leakage_a", None),
         ("vctrl_leakage_hot_a", None), ("bias_wake_s", None), ("triangle_fraction_per_code", None),
         ("triangle_threshold_fraction", None), ("triangle_comparator_offset_fraction", None),
         ("triangle_balance_step", None)]

NOTES = [
    "Frequencies are the shaper's, ring started from rest, from the third to the sixth rising clk edge.",
    "The table leaves out the divider held still; the ring group checks its load at each corner.",
    "ring_gain: vctrl 20 mV either side of 600 MHz in the nearest band, 8 periods at 100 steps a period, the held",
    "divider left out, I from the summer's copy output.",
    "preset_level_v is the level at which both capacitors park (bias block's level through the park buffer).",
    "preset_settle_s: slower of the parks from 0 V and from vdd, to within 10 mV of that level.",
    "Filter values from the admittance at vctrl with pump and V-I attached, so C2 holds their loads.",
    "Pump currents are magnitudes at the parked level: up into vctrl, down out of it, less the idle current.",
    "pump_net_charge_c: first detector cycle from the DC state, positive into vctrl, at codes "
    + ", ".join(str(code) for code in CHARGE_CODES) + ";",
    "the rest from a fit over codes 1 to 31 of a constant, a weight per trim bit and a bow over the code,"
    f" within {CHARGE_FIT_LIMIT * 1e15:.3f} fC of every trial.",
    "pfd_reset_width_s: mean of the up and down pulse widths at trim 16 with aligned edges.",
    "pump_*_charge_c: net charge into the filter per detector cycle against the skew of feedback to ref_half, late",
    "positive, in each gear at the parked level and at pump_curve_trim, the code that the pulsed trim's binary search",
    "reaches on pump_net_charge_c.",
    "in_window_threshold_s: mean of the early and late thresholds, each bisected.",
    "Every deck runs with xhigh_po's sheet resistance moved by its body's temperature coefficient, which ngspice drops.",
    "vctrl_leakage: standby (spreading gear, pump and bias off), gmin 1e-15 S; the largest magnitude over the vctrl points, signed.",
    "Triangle figures from the falling half period at depth code 60, spread_on high, I_ctrl = 8 i_copy.",
    "triangle_comparator_offset_fraction: both thresholds' shift, upward positive, half the upper's less the lower's, each a",
    f"bisection of {OFFSET_STEPS} steps over {2 * OFFSET_RANGE * 1e3:.0f} mV on the margin held at one strobe a trial on the",
    f"ramp from the centre, to {2 * OFFSET_RANGE / 2 ** OFFSET_STEPS * 1e3:.1f} mV; 50 ps steps or less around each strobe.",
]

SUBSET_NOTES = [
    "Lean file for a wide-gear phase step in one band at one trim code, around the loop's vctrl.",
    "Frequencies are the shaper's, ring started from rest, from the third to the sixth rising clk edge.",
    "Filter values from the admittance at vctrl with pump and V-I attached, so C2 holds their loads.",
    "Pump currents are magnitudes at that vctrl: up into vctrl, down out of it, less the idle current;",
    "pump_trim_step_a from the down currents at codes 0 and 31.",
    "pump_wide_charge_c: net charge into the filter per detector cycle against the skew of feedback to ref_half,",
    "late positive, at pump_trim_code and that vctrl.",
    "pfd_reset_width_s: mean of the up and down pulse widths at zero skew.",
    "The halver's delay and the divider's latency shift every edge of a step alike and are left out, and so is",
    "the standby leakage, tens of pA against the 10 uA pump.",
]


def subset_keys(band):
    """Keys of the lean file for a wide-gear phase step in one band at one trim code."""
    return [("corner", None), ("vdd_v", None), ("temp_c", None), ("vco_vctrl_v", "K"), (f"vco_band_{band}_hz", "K"),
            ("filter_c1_f", None), ("filter_c2_f", None), ("filter_zero_wide_ohm", None),
            ("filter_zero_spread_ohm", None), ("pump_wide_up_a", None), ("pump_wide_down_a", None),
            ("pump_trim_step_a", None), ("pump_spread_up_a", None), ("pump_spread_down_a", None),
            ("pump_trim_code", None), ("pump_wide_skew_s", "*"), ("pump_wide_charge_c", "pump_wide_skew_s"),
            ("pfd_reset_width_s", None)]


# PARAMETER FILE

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    if isinstance(value, (list, tuple, np.ndarray)):
        return " ".join(f"{float(item):.6e}" for item in value)
    return f"{float(value):.6e}"


def check_parameters(values, keys=KEYS):
    """Every key present once with its number of finite values, K >= 3 ascending vctrl points."""
    missing = [name for name, _ in keys if name not in values]
    if missing:
        raise MeasurementError("parameters missing: " + ", ".join(missing))
    unknown = sorted(set(values) - {name for name, _ in keys})
    if unknown:
        raise MeasurementError("unknown parameters: " + ", ".join(unknown))
    if not isinstance(values["corner"], str) or not values["corner"] or " " in values["corner"]:
        raise MeasurementError(f"corner {values['corner']!r} is not a name")
    points = np.atleast_1d(np.asarray(values["vco_vctrl_v"], dtype=float))
    if points.size < 3 or np.any(np.diff(points) <= 0):
        raise MeasurementError("vco_vctrl_v needs at least 3 ascending points")
    for name, count in keys:
        if name == "corner":
            continue
        array = np.atleast_1d(np.asarray(values[name], dtype=float))
        if count == "*":
            if array.size < CURVE_POINTS:
                raise MeasurementError(f"{name} has {array.size} values, {CURVE_POINTS} or more expected")
        elif count == "K":
            expected = points.size
        elif isinstance(count, str):
            expected = np.atleast_1d(np.asarray(values[count], dtype=float)).size
        else:
            expected = 1 if count is None else count
        if count != "*" and (array.size != expected or (count is None and np.ndim(values[name]) != 0)):
            raise MeasurementError(f"{name} has {array.size} values, {expected} expected")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name} holds a value that is not a number")


def write_parameters(path, values, generator, notes=(), keys=KEYS):
    check_parameters(values, keys)
    lines = [f"# generated by {generator}"] + [f"# {note}" for note in notes]
    lines += [f"{name} = {format_value(values[name])}" for name, _ in keys]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path, keys=KEYS):
    """The parameter file as a dict; a missing, repeated, unknown or garbled entry fails."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise MeasurementError(f"cannot read {path}: {problem}") from None
    counts = dict(keys)
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, sign, rest = stripped.partition("=")
        name, rest = name.strip(), rest.split()
        if not sign or name not in counts or not rest:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            if len(rest) != 1:
                raise MeasurementError(f"{path}:{number}: corner must be one word")
            values[name] = rest[0]
            continue
        try:
            numbers = [float(item) for item in rest]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a list of numbers") from None
        values[name] = numbers[0] if counts[name] is None and len(numbers) == 1 else numbers
    check_parameters(values, keys)
    return values


# OSCILLATOR

def frequency_from_edges(first, last, periods=EDGE_PERIODS):
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first:
        raise MeasurementError(f"edges at {first:.4e} and {last:.4e} s give no frequency")
    return periods / (last - first)


def tuning_table(figures, points, bands=BANDS):
    table = np.zeros((bands, len(points)))
    for column in range(len(points)):
        for band in range(bands):
            trial = bands * column + band
            table[band, column] = frequency_from_edges(figures[f"edge_first_{trial}"], figures[f"edge_last_{trial}"])
    return table


def nearest_band(table, target):
    """The band whose centre, the geometric mean of its ends, is nearest the target."""
    centres = np.sqrt(table[:, 0] * table[:, -1])
    return int(np.argmin(np.abs(np.log(centres / target))))


def vctrl_for(points, frequencies, target):
    """vctrl at which a band runs at the target, by linear interpolation in its row of the table."""
    points, frequencies = np.asarray(points, float), np.asarray(frequencies, float)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the band's frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"{target / 1e6:.1f} MHz lies outside the band's "
                               f"{frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, frequencies, points))


# FILTER

def filter_from_admittance(omega_1, admittance_1, omega_2, admittance_2, tolerance=0.02):
    """C1, C2 and R of Y = jwC2 + 1/(R + 1/(jwC1)) from the admittance at two frequencies.

    At each frequency Re(1/(Y - jwC2)) = R, so 1/R = G + (B - wC2)^2 / G; equating 1/R between the two
    frequencies leaves a quadratic in C2, whose two roots meet for an exact fit. Of its roots and its vertex,
    the C2 for which C1 and R agree best between the two frequencies is kept, and they must agree.
    """
    pairs = [(omega_1, admittance_1.real, admittance_1.imag), (omega_2, admittance_2.real, admittance_2.imag)]
    if min(value for pair in pairs for value in pair) <= 0:
        raise MeasurementError("the filter's admittance needs positive real and imaginary parts")
    (w1, g1, b1), (w2, g2, b2) = pairs
    a = w1 ** 2 / g1 - w2 ** 2 / g2
    b = -2 * (b1 * w1 / g1 - b2 * w2 / g2)
    c = b1 ** 2 / g1 - b2 ** 2 / g2 + g1 - g2
    candidates = [root.real for root in np.roots([a, b, c])] + ([-b / (2 * a)] if a != 0 else [])
    best = None
    for c2 in candidates:
        rests = [susceptance - w * c2 for w, _, susceptance in pairs]
        if c2 <= 0 or min(rests) <= 0:
            continue
        c1 = [(g ** 2 + rest ** 2) / (w * rest) for (w, g, _), rest in zip(pairs, rests)]
        resistance = [g / (g ** 2 + rest ** 2) for (_, g, _), rest in zip(pairs, rests)]
        mismatch = max(abs(c1[0] / c1[1] - 1), abs(resistance[0] / resistance[1] - 1))
        if best is None or mismatch < best[0]:
            best = (mismatch, float(np.mean(c1)), float(c2), float(np.mean(resistance)))
    if best is None or best[0] > tolerance:
        raise MeasurementError("the filter's admittance fits no single C1, C2 and R at both frequencies")
    return best[1:]


def settle_time(time, waves, level, start, tolerance=PARK_TOLERANCE, settled_fraction=0.2):
    """Time from start until every wave stays within tolerance of level; the run's last part must be settled."""
    time = np.asarray(time, float)
    outside = np.zeros(time.shape, dtype=bool)
    for wave in waves:
        outside |= np.abs(np.asarray(wave, float) - level) > tolerance
    if not np.any(outside):
        raise MeasurementError("the waves start inside the tolerance, so no settling was seen")
    last = time[np.nonzero(outside)[0][-1]]
    if last > time[-1] - settled_fraction * (time[-1] - start):
        raise MeasurementError(f"not settled within {tolerance * 1e3:.0f} mV by {time[-1] * 1e6:.2f} us")
    return float(last - start)


def trim_step(codes, currents):
    """Least-squares slope of a current over the trim codes."""
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    if codes.size < 2 or codes.size != currents.size:
        raise MeasurementError("a trim step needs two codes or more")
    return float(np.polyfit(codes, currents, 1)[0])


def worst_leakage(currents):
    """The leakage of largest magnitude, with its sign."""
    currents = np.asarray(currents, float)
    return float(currents[np.argmax(np.abs(currents))])


# DETECTOR

def window_charge(time, current):
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the charge window needs a rising time axis")
    return float(np.trapezoid(current, time))


def charge_terms(codes):
    """Columns of the net-charge fit: a constant, each trim bit, and the square of the code."""
    codes = np.asarray(codes, dtype=int)
    bits = [(codes >> bit) & 1 for bit in range(5)]
    return np.column_stack([np.ones(codes.size)] + bits + [(codes / TRIM_CODES) ** 2])


def charge_curve(codes, charges, limit=CHARGE_FIT_LIMIT):
    """Net charge at every trim code from trials at a few codes: each trial's own charge at its code, and a fit
    elsewhere.

    The trim bits are binary-weighted branches, so the charge is a constant plus a weight for each bit, with a
    small bow over the code from the pump's output resistance. With every branch off the pump sits 0.02 to
    0.03 fC off that trend at ss and ff, so code 0 is a trial of its own and stays out of the fit. Two trials
    more than the fit's seven terms check it, and it must come within limit at every one.
    """
    codes, charges = np.asarray(codes, dtype=int), np.asarray(charges, float)
    if codes.size != charges.size or np.unique(codes).size != codes.size:
        raise MeasurementError("the net-charge trials need one charge at each of distinct codes")
    if np.any((codes < 0) | (codes >= TRIM_CODES)) or not np.all(np.isfinite(charges)):
        raise MeasurementError("a net-charge trial lies outside the trim codes or is not a number")
    if 0 not in codes:
        raise MeasurementError("the net-charge trials need code 0")
    fitted = codes != 0
    terms = charge_terms(codes[fitted])
    if np.count_nonzero(fitted) < terms.shape[1] + 2 or np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise MeasurementError(f"codes {codes.tolist()} do not fix every term of the net-charge fit with a check")
    weights = np.linalg.lstsq(terms, charges[fitted], rcond=None)[0]
    residual = float(np.max(np.abs(terms @ weights - charges[fitted])))
    if residual > limit:
        raise MeasurementError(f"the net-charge fit misses a trial by {residual * 1e15:.4f} fC, "
                               f"more than {limit * 1e15:.4f} fC")
    curve = charge_terms(np.arange(TRIM_CODES)) @ weights
    curve[codes] = charges
    return curve, residual


def pulse_width(time, wave, threshold):
    """Width of the first pulse above threshold: first rising crossing to the next falling one."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave >= threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise MeasurementError("no pulse found")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError("the pulse does not end")

    def crossing(index):
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    return float(crossing(falls[0]) - crossing(rises[0]))


def window_threshold(skews, inside):
    """Skew below which in_window is high: on each side, halfway between the widest skew read inside and
    the narrowest read outside; the mean of the two sides' magnitudes, and both sides."""
    skews, inside = np.asarray(skews, float), np.asarray(inside, bool)
    sides = []
    for sign in (1, -1):
        side = sign * skews > 0
        widest_inside = np.abs(skews[side & inside])
        narrowest_outside = np.abs(skews[side & ~inside])
        if widest_inside.size == 0 or narrowest_outside.size == 0:
            raise MeasurementError("a side of the window was not bracketed")
        if widest_inside.max() >= narrowest_outside.min():
            raise MeasurementError("in_window is not monotonic in the skew")
        sides.append((widest_inside.max() + narrowest_outside.min()) / 2)
    return float(np.mean(sides)), sides[0], sides[1]


# TIMING

def halver_delay(reference_edges, half_edges):
    """Mean delay from each ref rising edge to the ref_half rising edge it causes."""
    reference_edges = np.asarray(reference_edges, float)
    delays = []
    for edge in half_edges:
        before = reference_edges[reference_edges < edge]
        if before.size == 0:
            raise MeasurementError("a ref_half edge comes before any ref edge")
        delays.append(edge - before[-1])
    if not delays:
        raise MeasurementError("no ref_half edges")
    return float(np.mean(delays))


def divider_latency(clock_edges, feedback_edges, period):
    """First feedback rising edge less the last clk rising edge before it, which must be well inside a period."""
    clock_edges = np.asarray(clock_edges, float)
    if len(feedback_edges) == 0:
        raise MeasurementError("no feedback edge")
    before = clock_edges[clock_edges < feedback_edges[0]]
    if before.size == 0:
        raise MeasurementError("no clk edge before the feedback edge")
    latency = float(feedback_edges[0] - before[-1])
    if latency > 0.8 * period:
        raise MeasurementError(f"latency {latency * 1e12:.0f} ps is too near the clk period to name its edge")
    return latency


def wake_time(time, current, start, tolerance=WAKE_TOLERANCE, settled_fraction=0.2):
    """Time from start until a current stays within tolerance of its final value (the mean of the last 5%)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    final = float(np.mean(current[time >= time[-1] - 0.05 * (time[-1] - start)]))
    if final == 0:
        raise MeasurementError("the current never rises")
    outside = np.abs(current - final) > tolerance * abs(final)
    if not np.any(outside[time >= start]):
        raise MeasurementError("the current is at its final value before the wake")
    last = time[np.nonzero(outside)[0][-1]]
    if last > time[-1] - settled_fraction * (time[-1] - start):
        raise MeasurementError("the current has not settled by the end of the run")
    return float(last - start)


# TRIANGLE

def line_slope(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError("too few points for a slope")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def first_crossing(time, values, after, rising):
    """Time at which values first cross zero after a time, upwards or downwards, interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    for index in np.nonzero(time[:-1] >= after)[0]:
        v0, v1 = values[index], values[index + 1]
        if (rising and v0 < 0 <= v1) or (not rising and v0 > 0 >= v1):
            return float(time[index] + (0 - v0) * (time[index + 1] - time[index]) / (v1 - v0))
    raise MeasurementError("no threshold crossing found")


def triangle_slopes(time, modulation, margin=0.5e-6):
    """Modulation slope of the rising and the falling ramp of the period trial."""
    rising = line_slope(time, modulation, RELEASE + margin, UPPER_REVERSAL - margin / 2)
    falling = line_slope(time, modulation, UPPER_REVERSAL + margin, LOWER_REVERSAL - margin / 2)
    if not rising > 0 > falling:
        raise MeasurementError("the triangle's ramps do not rise and fall")
    return rising, falling


def fraction_per_code(falling, control, depth):
    """Peak-to-peak modulation of one half period per depth code, as a fraction of I_ctrl, from the falling
    ramp's slope. The rising ramp after the release is left out: the release's slow recovery in the pair's
    cascode bias still bends it by a few percent, and the reversals carry switching spikes."""
    if not falling < 0:
        raise MeasurementError("the falling ramp does not fall")
    return float(-falling * HALF_PERIOD / control / depth)


def threshold_fractions(time, modulation, upper_difference, lower_difference, control):
    """Modulation where the falling ramp crosses the upper and then the lower threshold, from the held centre,
    as fractions of I_ctrl."""
    time, modulation = np.asarray(time, float), np.asarray(modulation, float)
    centre = float(np.mean(modulation[(time > RELEASE - 0.3e-6) & (time < RELEASE - 0.05e-6)]))
    upper_time = first_crossing(time, upper_difference, UPPER_REVERSAL, False)
    lower_time = first_crossing(time, lower_difference, UPPER_REVERSAL, False)
    if not upper_time < lower_time < LOWER_REVERSAL:
        raise MeasurementError("the falling ramp does not cross both thresholds in turn")
    upper = (np.interp(upper_time, time, modulation) - centre) / control
    lower = (centre - np.interp(lower_time, time, modulation)) / control
    return float(upper), float(lower), centre


def bisected_offset(margins, decisions, threshold):
    """Margin at which the comparator's decision turns from inside to beyond, from trials at held margins
    (volts past the threshold): midway between the widest margin read inside and the narrowest read beyond,
    with the bracket's width. Both ends must have been tried and the decisions must turn once."""
    margins, levels = np.asarray(margins, float), np.asarray(decisions, float)
    if margins.size < 2 or margins.size != levels.size or not np.all(np.isfinite(margins) & np.isfinite(levels)):
        raise MeasurementError("the offset trials hold no usable margins and decisions")
    if np.any(np.abs(margins) > 1) or np.any((levels < -0.5) | (levels > 2 * threshold + 0.5)):
        raise MeasurementError("an offset trial's margin or decision was not found")
    beyond = levels > threshold
    if not np.any(beyond) or np.all(beyond):
        raise MeasurementError("the offset trials were not bracketed: decisions "
                               + ", ".join(f"{m * 1e3:.2f} mV {int(b)}" for m, b in zip(margins, beyond)))
    widest_inside = margins[~beyond].max()
    narrowest_beyond = margins[beyond].min()
    if widest_inside >= narrowest_beyond:
        raise MeasurementError(f"the comparator read beyond at {narrowest_beyond * 1e3:.2f} mV and inside at "
                               f"{widest_inside * 1e3:.2f} mV")
    return float((widest_inside + narrowest_beyond) / 2), float(narrowest_beyond - widest_inside)


def balance_slopes(time, modulation, copy, reference_copy):
    """Falling slope of each fall of the balance trial, in the order of BALANCE_RELEASES. Before each release
    the copy current must match the period trial's and the modulation must be back at the first centre, or
    the fall did not start from the operating point of the period trial."""
    time, modulation, copy = (np.asarray(values, float) for values in (time, modulation, copy))
    if not reference_copy > 0:
        raise MeasurementError("no copy current in the period trial")
    slopes, centre = [], None
    for release in BALANCE_RELEASES:
        held = (time > release - 0.3e-6) & (time < release - 0.05e-6)
        if np.count_nonzero(held) < 2 or time[-1] < release + BALANCE_FALL - 0.1e-6:
            raise MeasurementError(f"the balance trial does not cover its fall released at {release * 1e6:.0f} us")
        held_copy = float(np.mean(copy[held]))
        if abs(held_copy / reference_copy - 1) > HELD_COPY_TOLERANCE:
            raise MeasurementError(f"before the release at {release * 1e6:.0f} us the copy current is "
                                   f"{held_copy * 1e6:.4g} uA against {reference_copy * 1e6:.4g} uA in the "
                                   "period trial, so the balance trial is not at its operating point")
        slope = line_slope(time, modulation, release + BALANCE_SETTLED, release + BALANCE_FALL - 0.1e-6)
        if not slope < 0:
            raise MeasurementError(f"the fall released at {release * 1e6:.0f} us does not fall")
        held_centre = float(np.mean(modulation[held]))
        if centre is None:
            centre = held_centre
        elif abs(held_centre - centre) > HELD_CENTRE_TOLERANCE * abs(slopes[0]) * BALANCE_FALL:
            raise MeasurementError(f"before the release at {release * 1e6:.0f} us the held modulation is "
                                   f"{(held_centre - centre) * 1e9:.1f} nA from the first centre")
        slopes.append(slope)
    return slopes


def balance_step(slope_high, slope_low, slope_centre, codes=(BALANCE_TRIALS[0], BALANCE_TRIALS[1])):
    """Relative change of the falling slope per balance code."""
    if slope_centre == 0:
        raise MeasurementError("no falling slope at the centre code")
    return float((abs(slope_high) - abs(slope_low)) / ((codes[0] - codes[1]) * abs(slope_centre)))


# OPERATING POINT

def node_set_lines(text):
    """A .nodeset line for every node voltage of an ngspice 'print all' listing of an operating point;
    branch currents and device-internal values, whose names carry '#', are left out."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sign, value = (part.strip() for part in line.partition("="))
        if not sign or not name or " " in name:
            raise MeasurementError(f"operating point line {number} cannot be read: {line!r}")
        if "#" in name:
            continue
        try:
            voltage = float(value)
        except ValueError:
            raise MeasurementError(f"operating point line {number}: {name} is not a number") from None
        if not math.isfinite(voltage):
            raise MeasurementError(f"operating point line {number}: {name} is {value}")
        lines.append(f".nodeset v({name})={voltage:.10g}")
    if not lines:
        raise MeasurementError("the operating point holds no node voltage")
    return lines


def write_node_sets(name, deck, corner, parameters):
    """Node sets for every trial of a deck, from one operating point at the deck's own parameters, written as
    NODE_SETS in the folder where run_deck will run it.

    Plain Newton misses the operating point of many trials, and source stepping then costs up to 3 CPU-s a
    trial at ff. From these node sets Newton converges in a few iterations; ngspice releases them before it
    takes the solution, so the operating point is the circuit's own. Only a deck whose trials all start from
    the same circuit state uses them. In the detector deck at ff, where the trim code changes between trials,
    they set the pump's net charge at 22 fC against 0.6 fC from source stepping; in the tuning deck the
    slightly different operating points moved frequencies from rest by up to 0.1%.
    """
    text = spice.set_parameters((spice.ROOT / "benches" / deck).read_text(), parameters)
    control = text.find("\n.control")
    if control < 0:
        raise MeasurementError(f"{deck} has no .control block")
    folder = spice.deck_folder(corner, f"{name}_op")
    (folder / NODE_SETS).write_text("* no node sets for the operating point they come from\n")
    spice.simulate(f"{name}_op", folder, text[:control] + "\n.control\nop\nprint all > op_values.txt\n.endc\n.end\n",
                   [], minutes=5)
    listing = folder / "op_values.txt"
    if not listing.is_file():
        raise MeasurementError(f"{name}: the operating point run wrote no {listing.name}")
    target = corner.folder / name
    target.mkdir(parents=True, exist_ok=True)
    lines = node_set_lines(listing.read_text())
    (target / NODE_SETS).write_text(f"* from the operating point in {folder.name}\n" + "\n".join(lines) + "\n")
    return len(lines)


# GROUPS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def columns(path, count):
    data = measure.read_columns(path, count)
    return [data[:, index] for index in range(count)]


def pump_and_filter(figures, codes):
    """Pump branch currents, trim step and filter values from the filter deck's figures."""
    values = {}
    for gear in ("wide", "spread"):
        idle = figures[f"pump_{gear}_idle"]
        values[f"pump_{gear}_up_a"] = figures[f"pump_{gear}_up"] - idle
        values[f"pump_{gear}_down_a"] = idle - figures[f"pump_{gear}_down"]
    idle = figures["pump_wide_idle"]
    values["pump_trim_step_a"] = trim_step(codes, [idle - figures[f"trim_down_{code}"] for code in codes])
    for gear, key in (("wide", "filter_zero_wide_ohm"), ("spread", "filter_zero_spread_ohm")):
        points = [(2 * math.pi * figures[f"admittance_{gear}_frequency_{index}"],
                   complex(figures[f"admittance_{gear}_real_{index}"], figures[f"admittance_{gear}_imag_{index}"]))
                  for index in range(2)]
        c1, c2, resistance = filter_from_admittance(*points[0], *points[1])
        print(f"filter, {gear} gear: C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, R {resistance / 1e3:.2f} kohm")
        values[key] = resistance
        if gear == "wide":
            values["filter_c1_f"], values["filter_c2_f"] = c1, c2
    return values


def pump_and_filter_names(codes):
    names = [f"pump_{gear}_{branch}" for gear in ("wide", "spread") for branch in ("idle", "up", "down")]
    names += [f"trim_down_{code}" for code in codes]
    names += [f"admittance_{gear}_{part}_{index}" for gear in ("wide", "spread")
              for part in ("frequency", "real", "imag") for index in range(2)]
    return names


def filter_group(corner):
    """Park, leakage, pump branches, trim and filter admittance: bias, pump, filter and the V-I input."""
    names = ["parked_level"] + [f"leakage_{index}" for index in range(3)] + pump_and_filter_names(range(TRIM_CODES))
    figures, folder = spice.run_deck("filter", "characterise_filter.sp", corner,
                                     {"vctrl_low": VCTRL_LOW, "vctrl_middle": 0.85, "vctrl_high": VCTRL_HIGH,
                                      "leakage_only": 0, "lean": 0}, names, minutes=10)
    level = figures["parked_level"]
    settles = []
    for start in (0, 1):
        time, vctrl, c1, preset_level, preset = columns(folder / f"park_{start}.txt", 5)
        edge = measure.rising_edges(time, preset, corner.vdd / 2)
        if edge.size != 1:
            raise MeasurementError("the park trial has no single preset edge")
        settles.append(settle_time(time, [vctrl, c1], level, edge[0]))
    print(f"park from 0 V: {settles[0] * 1e9:.0f} ns, from vdd: {settles[1] * 1e9:.0f} ns; "
          f"bias block's preset_level {preset_level[-1]:.4f} V, parked {level:.4f} V")

    values = {"preset_level_v": level, "preset_settle_s": max(settles)}
    leakage = [figures[f"leakage_{index}"] for index in range(3)]
    print("leakage at vctrl " + ", ".join(f"{point:.3f} V: {current * 1e12:.2f} pA"
                                          for point, current in zip((VCTRL_LOW, level, VCTRL_HIGH), leakage)))
    values["vctrl_leakage_a"] = worst_leakage(leakage)
    values.update(pump_and_filter(figures, range(TRIM_CODES)))
    return values


def hot_leakage_group(corner, level):
    hot = corner.at(HOT, corner.vdd)
    names = [f"leakage_{index}" for index in range(3)]
    figures, _ = spice.run_deck("filter_hot", "characterise_filter.sp", hot,
                                {"vctrl_low": VCTRL_LOW, "vctrl_middle": level, "vctrl_high": VCTRL_HIGH,
                                 "leakage_only": 1, "lean": 0}, names, minutes=5)
    leakage = [figures[name] for name in names]
    print("leakage at 125 C, vctrl " + ", ".join(f"{point:.3f} V: {current * 1e12:.2f} pA"
                                                 for point, current in zip((VCTRL_LOW, level, VCTRL_HIGH), leakage)))
    return {"vctrl_leakage_hot_a": worst_leakage(leakage)}


def vco_group(corner, points):
    names = [f"edge_{which}_{trial}" for which in ("first", "last") for trial in range(BANDS * len(points))]
    figures, _ = spice.run_deck("vco", "characterise_vco.sp", corner,
                                {"vctrl_low": points[0], "vctrl_middle": points[1], "vctrl_high": points[2],
                                 "band_first": 0, "band_count": BANDS}, names, minutes=20)
    table = tuning_table(figures, points)
    for band in (0, BANDS // 2, BANDS - 1):
        print(f"band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in table[band]) + " MHz")
    values = {"vco_vctrl_v": list(points)}
    values.update({f"vco_band_{band}_hz": list(table[band]) for band in range(BANDS)})
    return values, table


def ring_group(corner, points, table):
    """Ring gain at 600 MHz in the nearest band, the divider's load at a table point, and the bias wake."""
    band = nearest_band(table, SPREAD_TARGET)
    vctrl = vctrl_for(points, table[band], SPREAD_TARGET)
    check = int(np.argmin(np.abs(np.asarray(points) - vctrl)))
    slowest = min(table[band, check], SPREAD_TARGET * (1 - 0.03))
    names = [f"{kind}_{trial}" for kind in ("edge_first", "edge_last", "copy") for trial in range(2)]
    figures, folder = spice.run_deck("ring", "characterise_ring.sp", corner,
                                     {"band": band, "vctrl_low": vctrl - GAIN_STEP, "vctrl_high": vctrl + GAIN_STEP,
                                      "vctrl_wake": points[check], "expected_period": 1.1 / slowest},
                                     names, minutes=10)
    loaded, _ = spice.run_deck("divider_load", "characterise_divider_load.sp", corner,
                               {"band": band, "vctrl_check": points[check], "expected_period": 1.1 / slowest},
                               ["table_first", "table_last"], minutes=10)
    f_low, f_high = (frequency_from_edges(figures[f"edge_first_{trial}"], figures[f"edge_last_{trial}"], RING_PERIODS)
                     for trial in range(2))
    f_check = frequency_from_edges(loaded["table_first"], loaded["table_last"])
    gain = measure.incremental_gain(f_high, f_low, figures["copy_1"], figures["copy_0"])
    load = f_check / table[band, check] - 1
    print(f"ring gain at {vctrl:.4f} V in band {band}: {gain:.4f} ({f_low / 1e6:.2f} to {f_high / 1e6:.2f} MHz)")
    print(f"divider load at band {band}, {points[check]:.3f} V: {load * 1e6:.0f} ppm of the table's frequency")
    if abs(load) > DIVIDER_LOAD_LIMIT:
        raise MeasurementError(f"the held divider moves the frequency by {load * 100:.3f}%, so the table "
                               "cannot leave it out")
    time, copy, enable = columns(folder / "wake.txt", 3)
    edge = measure.rising_edges(time, enable, corner.vdd / 2)
    if edge.size != 1:
        raise MeasurementError("the wake trial has no single enable edge")
    wake = wake_time(time, copy, edge[0])
    return {"ring_gain": gain, "bias_wake_s": wake}, band, vctrl


def code_mask(codes):
    return sum(2 ** code for code in set(codes))


def charge_trials(corner, folder, codes):
    """Net charge of each trial, and the mean of the up and down pulse widths of each, by code."""
    charges, widths = {}, {}
    for code in codes:
        time, up, down, current = columns(folder / f"charge_{code}.txt", 4)
        charges[code] = window_charge(time, current)
        widths[code] = float(np.mean((pulse_width(time, up, corner.vdd / 2), pulse_width(time, down, corner.vdd / 2))))
    return charges, widths


def pfd_group(corner, level):
    names = [f"window_{kind}_{trial}" for kind in ("skew", "level") for trial in range(2 * WINDOW_STEPS)]
    figures, folder = spice.run_deck("pfd", "characterise_pfd.sp", corner,
                                     {"vctrl_level": level, "skew_limit": WINDOW_LIMIT, "window_steps": WINDOW_STEPS,
                                      "charge_codes": code_mask(CHARGE_CODES)}, names, minutes=20)
    measured, widths = charge_trials(corner, folder, CHARGE_CODES)
    charges, residual = charge_curve(list(measured), list(measured.values()))
    skews = [figures[f"window_skew_{trial}"] for trial in range(2 * WINDOW_STEPS)]
    inside = [figures[f"window_level_{trial}"] > corner.vdd / 2 for trial in range(2 * WINDOW_STEPS)]
    threshold, late, early = window_threshold(skews, inside)
    print("net charge measured at trim " + ", ".join(f"{code}: {charge * 1e15:.4f}" for code, charge in measured.items())
          + f" fC; fit within {residual * 1e15:.4f} fC")
    print(f"pulse width at trim 16: {widths[16] * 1e12:.1f} ps")
    print(f"in_window threshold: late {late * 1e12:.0f} ps, early {early * 1e12:.0f} ps")
    return {"pump_net_charge_c": list(charges), "pfd_reset_width_s": widths[16], "in_window_threshold_s": threshold}


def searched_trim(charges):
    """The code that the logic's binary search on the trim reaches from the net charge at each code: from the
    MSB, each bit stays while up charge exceeds down at the trial code."""
    charges = np.asarray(charges, float)
    if charges.shape != (TRIM_CODES,) or not np.all(np.isfinite(charges)):
        raise MeasurementError(f"the trim search needs a net charge at each of the {TRIM_CODES} codes")
    code = 0
    for bit in range(4, -1, -1):
        if charges[code + 2 ** bit] > 0:
            code += 2 ** bit
    return code


def charge_group(corner, level, net_charges):
    """Charge curves of both gears at the parked level and at the code that the pulsed trim reaches."""
    trim = searched_trim(net_charges)
    curves = charge.charge_curves(corner, level, trim, ("wide", "spread"))
    values = {"pump_curve_trim": trim}
    for gear in ("wide", "spread"):
        values[f"pump_{gear}_skew_s"], values[f"pump_{gear}_charge_c"] = (list(part) for part in curves[gear])
    print(f"charge curves at trim {trim}, {level:.4f} V")
    return values


def timing_group(corner):
    stop = 50e-9 + (LATENCY_RATIO + 2) * LATENCY_PERIOD + 1e-9
    _, folder = spice.run_deck("timing", "characterise_timing.sp", corner,
                               {"clock_period": LATENCY_PERIOD, "stop_time": stop}, [], minutes=10)
    time, reference, half, clock, feedback = columns(folder / "timing.txt", 5)
    threshold = corner.vdd / 2
    half_edges = measure.rising_edges(time, half, threshold)
    delay = halver_delay(measure.rising_edges(time, reference, threshold), half_edges)
    feedback_edges = measure.rising_edges(time, feedback, threshold)
    clock_edges = measure.rising_edges(time, clock, threshold)
    latency = divider_latency(clock_edges, feedback_edges, LATENCY_PERIOD)
    start = half_edges[half_edges > DIVIDER_REQUEST]
    if start.size == 0:
        raise MeasurementError("no ref_half edge after the divider's run request")
    counted = np.count_nonzero((clock_edges > start[0]) & (clock_edges < feedback_edges[0]))
    print(f"halver delay {delay * 1e12:.1f} ps; divider latency {latency * 1e12:.1f} ps, "
          f"{counted} clk edges from the starting ref_half edge to feedback at N = {LATENCY_RATIO}")
    return {"halver_delay_s": delay, "divider_latency_s": latency}


def threshold_shift(upper_outward, lower_outward):
    """The comparator's offset as a shift of both thresholds, upward positive, and the part left that moves them
    apart, outward positive, from the margins past each threshold at which the decision turns."""
    return (upper_outward - lower_outward) / 2, (upper_outward + lower_outward) / 2


def offset_group(corner, vctrl, crossings, slopes, conversions, control):
    """Margins past the upper and lower thresholds, outward positive, at which the comparator's decision turns,
    as fractions of I_ctrl, by a bisection on the margin held at one strobe a trial. conversions are the
    modulation per volt of margin at each."""
    parameters = {"vctrl_level": vctrl, "depth_code": DEPTH_TRIAL,
                  "crossing_upper": crossings[0], "slope_upper": slopes[0],
                  "crossing_lower": crossings[1], "slope_lower": slopes[1],
                  "offset_range": OFFSET_RANGE, "offset_steps": OFFSET_STEPS, "grid_interval": GRID_INTERVAL}
    write_node_sets("offset", "characterise_offset.sp", corner, parameters)
    figures, folder = spice.run_deck("offset", "characterise_offset.sp", corner, parameters,
                                     ["offset_trials_0", "offset_trials_1"], minutes=20)
    counts = [int(figures["offset_trials_0"]), int(figures["offset_trials_1"])]
    names = [f"offset_{kind}_{trial}" for kind in ("margin", "decision") for trial in range(sum(counts))]
    figures = measure.read_figures((folder / "run.log").read_text(), names)
    offsets = []
    for side, label in enumerate(("upper", "lower")):
        trials = range(sum(counts[:side]), sum(counts[:side + 1]))
        margins = [figures[f"offset_margin_{trial}"] for trial in trials]
        decisions = [figures[f"offset_decision_{trial}"] for trial in trials]
        print(f"{label} threshold, margin held (mV) and decision: "
              + ", ".join(f"{margin * 1e3:.3f} {int(decision > corner.vdd / 2)}"
                          for margin, decision in zip(margins, decisions)))
        if max(abs(margin) for margin in margins) > 2 * OFFSET_RANGE:
            raise MeasurementError(f"at the {label} threshold a held margin lies far outside the bisection's range, "
                                   "so the trial did not start from the right operating point")
        margin, width = bisected_offset(margins, decisions, corner.vdd / 2)
        offsets.append(margin * conversions[side] / control)
        print(f"{label} decision turns {margin * 1e3:.3f} mV past the threshold within {width * 1e3:.3f} mV, "
              f"{offsets[-1] * 100:.4f}% of I_ctrl outward")
    return offsets


def triangle_group(corner, vctrl):
    _, folder = spice.run_deck("triangle", "characterise_triangle.sp", corner,
                               {"vctrl_level": vctrl, "depth_code": DEPTH_TRIAL}, [], minutes=20)

    time, _, _, copy, mod_p, mod_n, source_p, high, low = columns(folder / "triangle.txt", 9)
    modulation = mod_p - mod_n
    control = COPY_RATIO * float(np.mean(copy[(time > RELEASE - 0.3e-6) & (time < RELEASE - 0.05e-6)]))
    rising, falling = triangle_slopes(time, modulation)
    fraction = fraction_per_code(falling, control, DEPTH_TRIAL)
    upper, lower, _ = threshold_fractions(time, modulation, source_p - high, source_p - low, control)
    copy_slope = line_slope(time, copy, RELEASE + 0.5e-6, UPPER_REVERSAL - 0.25e-6)
    print(f"triangle: I_ctrl {control * 1e6:.2f} uA, modulation per copy current {rising / copy_slope:.3f}, "
          f"thresholds upper {upper * 100:.4f}%, lower {lower * 100:.4f}%, depth at threshold "
          f"{(upper + lower) / fraction:.1f}")
    upper_time = first_crossing(time, source_p - high, RELEASE, True)
    if upper_time > UPPER_REVERSAL - 0.5e-6:
        raise MeasurementError("the rising ramp crosses the upper threshold too near its reversal")
    window = (upper_time - 0.3e-6, upper_time + 0.3e-6)
    upper_slope = line_slope(time, source_p - high, *window)
    upper_conversion = abs(line_slope(time, modulation, *window) / upper_slope)

    balance_time, balance_p, balance_n, balance_copy, balance_source, balance_low = columns(folder / "balance.txt", 6)
    slopes = balance_slopes(balance_time, balance_p - balance_n, balance_copy, control / COPY_RATIO)
    fall_end = BALANCE_RELEASES[0] + BALANCE_FALL
    lower_time = first_crossing(balance_time, balance_source - balance_low, BALANCE_RELEASES[0], False)
    if lower_time > fall_end - 0.3e-6:
        raise MeasurementError("the fall at balance 8 does not cross the lower threshold in time")
    window = (lower_time - 0.3e-6, lower_time + 0.3e-6)
    lower_slope = line_slope(balance_time, balance_source - balance_low, *window)
    lower_conversion = abs(line_slope(balance_time, balance_p - balance_n, *window) / lower_slope)
    step = balance_step(slopes[1], slopes[2], slopes[0])
    print(f"falling slopes from the centre at balance {BALANCE_CENTRE}, {BALANCE_TRIALS[0]}, {BALANCE_TRIALS[1]}: "
          + ", ".join(f"{abs(slope) * 1e6:.3f}" for slope in slopes) + " uA/s")
    print(f"threshold crossings without strobes: upper {upper_time * 1e6:.3f} us at {upper_slope * 1e-3:.2f} mV/us, "
          f"lower {lower_time * 1e6:.3f} us at {lower_slope * 1e-3:.2f} mV/us")

    offsets = offset_group(corner, vctrl, (upper_time, lower_time), (upper_slope, lower_slope),
                           (upper_conversion, lower_conversion), control)
    shift, apart = threshold_shift(*offsets)
    print(f"comparator offset: both thresholds {shift * 100:.4f}% of I_ctrl upward, "
          f"{apart * 100:.4f}% outward at each")
    return {"triangle_fraction_per_code": fraction, "triangle_threshold_fraction": (upper + lower) / 2,
            "triangle_comparator_offset_fraction": shift, "triangle_balance_step": step}


# LEAN SUBSET

def band_row(corner, band, points):
    """One band's frequencies at the vctrl points, from the tuning deck run for that band alone."""
    trials = [BANDS * column + band for column in range(len(points))]
    names = [f"edge_{which}_{trial}" for which in ("first", "last") for trial in trials]
    figures, _ = spice.run_deck("vco_band", "characterise_vco.sp", corner,
                                {"vctrl_low": points[0], "vctrl_middle": points[1], "vctrl_high": points[2],
                                 "band_first": band, "band_count": 1}, names, minutes=10)
    row = [frequency_from_edges(figures[f"edge_first_{trial}"], figures[f"edge_last_{trial}"]) for trial in trials]
    print(f"band {band}: " + ", ".join(f"{f / 1e6:.1f}" for f in row) + " MHz")
    return row


def lean_pump_and_filter(corner, vctrl):
    codes = (0, TRIM_CODES - 1)
    figures, _ = spice.run_deck("filter_lean", "characterise_filter.sp", corner,
                                {"vctrl_low": VCTRL_LOW, "vctrl_middle": vctrl, "vctrl_high": VCTRL_HIGH,
                                 "leakage_only": 0, "lean": 1}, pump_and_filter_names(codes), minutes=5)
    return pump_and_filter(figures, codes)


def lean_detector(corner, vctrl, trim):
    curves = charge.charge_curves(corner, vctrl, trim, ("wide",))
    skews, charges = curves["wide"]
    return {"pump_trim_code": trim, "pump_wide_skew_s": list(skews), "pump_wide_charge_c": list(charges),
            "pfd_reset_width_s": curves["reset_width_s"]}


def characterise_subset(corner, band, trim, vctrl, generator=COMMAND):
    """Measure only what a wide-gear phase step in one band at one trim code needs, around the loop's vctrl,
    and write the lean file in the corner's folder."""
    if not 0 <= band < BANDS or not 0 <= trim < TRIM_CODES:
        raise MeasurementError(f"band {band} or trim {trim} lies outside its codes")
    points = [vctrl - SUBSET_SPAN, vctrl, vctrl + SUBSET_SPAN]
    if not (0 < points[0] and points[2] < corner.vdd):
        raise MeasurementError(f"vctrl {vctrl:.3f} V leaves no room for the points either side")
    values = {"corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp, "vco_vctrl_v": points}
    spent = {}

    def group(name, work, *arguments):
        before = cpu_seconds()
        result = work(*arguments)
        spent[name] = cpu_seconds() - before
        print(f"characterise_subset_{name}_cpu_s = {spent[name]:.1f}")
        return result

    values[f"vco_band_{band}_hz"] = group("vco", band_row, corner, band, points)
    values.update(group("filter", lean_pump_and_filter, corner, vctrl))
    values.update(group("pfd", lean_detector, corner, vctrl, trim))
    path = write_parameters(corner.folder / SUBSET_FILE_NAME, values,
                            f"{generator} --subset {band} {trim} {vctrl:.6g} at corner {corner.name}",
                            SUBSET_NOTES, subset_keys(band))
    print(f"characterise_subset_cpu_s = {sum(spent.values()):.1f}")
    return path


# MAIN

def characterise(corner, generator=COMMAND):
    """Measure every key of the parameter file at the corner and write it in the corner's folder."""
    corner = corner.with_xhigh_po_coefficient()
    values = {"corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp}
    spent = {}

    def group(name, work, *arguments):
        before = cpu_seconds()
        result = work(*arguments)
        spent[name] = cpu_seconds() - before
        print(f"characterise_{name}_cpu_s = {spent[name]:.1f}")
        return result

    values.update(group("filter", filter_group, corner))
    level = values["preset_level_v"]
    if not VCTRL_LOW < level < VCTRL_HIGH:
        raise MeasurementError(f"the parked level {level:.3f} V lies outside {VCTRL_LOW} to {VCTRL_HIGH} V")
    points = [VCTRL_LOW, level, VCTRL_HIGH]
    values.update(group("hot_leakage", hot_leakage_group, corner, level))
    vco, table = group("vco", vco_group, corner, points)
    values.update(vco)
    ring, band, vctrl = group("ring", ring_group, corner, points, table)
    values.update(ring)
    values.update(group("pfd", pfd_group, corner, level))
    values.update(group("charge", charge_group, corner, level, values["pump_net_charge_c"]))
    values.update(group("timing", timing_group, corner))
    values.update(group("triangle", triangle_group, corner, vctrl))

    path = write_parameters(corner.folder / FILE_NAME, values, f"{generator} at corner {corner.name}", NOTES)
    print(f"characterise_cpu_s = {sum(spent.values()):.1f}")
    return path


def parse(arguments):
    """[--subset BAND TRIM VCTRL] [--write PATH]"""
    usage = "usage: python3 -m benches.sscg.characterise [--subset BAND TRIM VCTRL] [--write PATH]"
    subset, target, rest = None, None, list(arguments)
    try:
        while rest:
            option = rest.pop(0)
            if option == "--subset" and subset is None:
                subset = (int(rest.pop(0)), int(rest.pop(0)), float(rest.pop(0)))
            elif option == "--write" and target is None:
                target = rest.pop(0)
            else:
                raise SystemExit(usage)
    except (IndexError, ValueError):
        raise SystemExit(usage) from None
    return subset, target


def main(arguments):
    subset, target = parse(arguments)
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    generator = " ".join([COMMAND] + (["--write", target] if target else []))
    print(f"characterise at corner {corner.name}: {corner.vdd} V, {corner.temp} C")
    if subset:
        band, trim, vctrl = subset
        path = characterise_subset(corner, band, trim, vctrl, generator)
        keys = subset_keys(band)
    else:
        path = characterise(corner, generator)
        keys = KEYS
    values = read_parameters(path, keys)
    for name, _ in keys:
        print(f"parameter {name}: {format_value(values[name])}")
    if target:
        (spice.ROOT / target).write_text(path.read_text())
        print(f"parameters written to {spice.ROOT / target}")
    print(f"characterise at corner {corner.name} done in {time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    spice.guarded("characterise", lambda: main(sys.argv[1:]))
