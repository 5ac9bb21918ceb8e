import math
import os
import re
import time

import numpy as np

from . import loop, measure, spice

TARGET = 800e6
DETECTOR_FREQUENCY = 25e6
TRIM_CYCLES = 16
GAIN_POINTS = (4, 5)
SKEW_LIMIT = 2e-9
SLOPE_RANGE = (1e-6, 50e-6)
RIPPLE_START = 30e-9
RIPPLE_STOP = 150e-9


# MEASUREMENTS

NEAR_ZERO = 0.05  # of the largest charge, for a point taken as just short of the zero

def zero_charge_skew(skews, charges):
    """Skew at which the net charge per detector cycle is zero, by linear interpolation between the
    two neighbouring points that bracket it. Charge must rise with skew (feedback lagging gives up),
    by about a branch current over the line through all the points, since two points a fraction of a
    picosecond apart differ by little more than the solver's noise; a point at the deck's skew limit
    means the search ran away."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise measure.MeasurementError("zero-charge skew needs two or more skew and charge pairs")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasurementError("a skew or charge is not a number")
    order = np.argsort(skews, kind="stable")
    skews, charges = skews[order], charges[order]
    if np.any(np.abs(skews) >= SKEW_LIMIT):
        raise measure.MeasurementError("the skew search ran to its 2 ns limit")
    if np.ptp(skews) == 0:
        raise measure.MeasurementError("the skews are all the same")
    slope = np.polyfit(skews, charges, 1)[0]
    if slope < 0:
        raise measure.MeasurementError("net charge falls as feedback lags: the pump's sign is reversed")
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise measure.MeasurementError(f"net charge moves {slope * 1e6:.3g} uA with skew, not a branch current")
    exact = np.nonzero(charges == 0)[0]
    if exact.size:
        return float(skews[exact[0]])
    brackets = [k for k in range(skews.size - 1)
                if charges[k] * charges[k + 1] < 0 and skews[k + 1] > skews[k]]
    if brackets:
        k = min(brackets, key=lambda k: skews[k + 1] - skews[k])
    else:
        # A secant search may stop just short of the zero on one side; the line through the two points
        # nearest it is then extended, but only over a short way.
        nearest = np.argsort(np.abs(charges), kind="stable")[:2]
        if np.abs(charges[nearest[0]]) > NEAR_ZERO * np.max(np.abs(charges)):
            raise measure.MeasurementError("the skews do not bracket zero net charge")
        k = int(min(nearest))
        if nearest.max() != k + 1:
            raise measure.MeasurementError("the two points nearest zero charge are not neighbours")
    s0, s1, q0, q1 = skews[k], skews[k + 1], charges[k], charges[k + 1]
    if q1 == q0:
        raise measure.MeasurementError("the two points nearest zero charge hold the same charge")
    return float(s0 - q0 * (s1 - s0) / (q1 - q0))


def ripple_amplitude(time, volts, frequency, start, stop):
    """Peak amplitude of the component at frequency over the whole periods from start to stop.
    The straight line between the end values is taken out first, so a residual drift adds nothing."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 4:
        raise measure.MeasurementError("ripple needs equal time and voltage arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise measure.MeasurementError("the ripple waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError("time is not monotonic")
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise measure.MeasurementError(f"{periods:.4f} periods from start to stop, whole periods needed")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasurementError("the waveform does not cover the ripple window")
    grid = np.linspace(start, stop, 4096 * int(round(periods)) + 1)
    wave = np.interp(grid, time, volts)
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * (grid - start) / (stop - start))
    phase = 2 * math.pi * frequency * (grid - start)
    span = stop - start
    cosine = 2 / span * np.trapezoid(wave * np.cos(phase), grid)
    sine = 2 / span * np.trapezoid(wave * np.sin(phase), grid)
    return float(math.hypot(cosine, sine))


def spur_dbc(kvco, amplitude, detector_frequency):
    """Reference spur of a sinusoidal vctrl ripple, narrow-band FM.

    A ripple of peak amplitude A at the detector frequency f moves the frequency by Kvco * A peak,
    so the modulation index is beta = Kvco * A / f, and each first sideband is beta / 2 of the
    carrier: spur = 20 log10(Kvco * A / (2 f)).
    """
    if not all(math.isfinite(value) for value in (kvco, amplitude, detector_frequency)):
        raise measure.MeasurementError("spur needs finite gain, amplitude and frequency")
    if kvco <= 0 or amplitude <= 0 or detector_frequency <= 0:
        raise measure.MeasurementError("spur needs a positive gain, ripple and detector frequency")
    return 20 * math.log10(kvco * amplitude / (2 * detector_frequency))


def settled_point(low, high, target):
    """vctrl at which the band reaches the target and the gain there, from two points either side."""
    (v0, f0), (v1, f1) = low, high
    if not all(math.isfinite(value) for value in (v0, f0, v1, f1)) or v1 <= v0:
        raise measure.MeasurementError("the gain points must be two finite points in rising vctrl")
    gain = (f1 - f0) / (v1 - v0)
    if gain <= 0:
        raise measure.MeasurementError("frequency does not rise with vctrl between the gain points")
    vctrl = v0 + (target - f0) / gain
    if not v0 - (v1 - v0) <= vctrl <= v1 + (v1 - v0):
        raise measure.MeasurementError(f"the settled vctrl {vctrl:.4f} V lies far outside its gain points")
    return vctrl, gain


def mismatch_sample(header, seed):
    """Whether the models header draws mismatch: its MC_MM_SWITCH is 1. The sign-off gives such a
    run its sample number in SIGNOFF_SEED, so a mismatch header without a seed is refused."""
    switches = re.findall(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header, re.IGNORECASE | re.MULTILINE)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise measure.MeasurementError("the models header has no single MC_MM_SWITCH line of 0 or 1")
    if switches[0] == "1" and not seed.strip():
        raise measure.MeasurementError("the models header draws mismatch but SIGNOFF_SEED names no sample")
    return switches[0] == "1"


def chosen_band(trials, target):
    """The band that the five binary steps find and the band kept against its neighbour across the target,
    from the deck's trials in order. A trial too slow to count reads zero and is slow in the search, but the
    two bands compared must both have run."""
    found = loop.searched_band(trials, target)
    counted = [(code, frequency) for code, frequency in trials if frequency > 0]
    return found, loop.nearest_band(counted, found, target)


# RUNS

def oscillator(corner):
    names = ["park_level", "band_found", "band", "missing_measures"] + [
        f"{kind}_{k}" for k in range(6) for kind in ("vctrl", "frequency")]
    figures, folder = spice.run_deck("pump_oscillator", "pump_oscillator.sp", corner, {"target": TARGET}, names,
                                     minutes=10)
    if figures["missing_measures"] != 0:
        raise measure.MeasurementError(f"{figures['missing_measures']:.0f} oscillator measures not found")
    trials = loop.pairs((folder / "run.log").read_text(), "band_trial")
    found, band = chosen_band(trials, TARGET)
    if (found, band) != (int(figures["band_found"]), int(figures["band"])):
        raise measure.MeasurementError(f"the deck chose band {figures['band']:.0f} from {figures['band_found']:.0f}, "
                                       f"the trials give {band} from {found}")
    for code, frequency in trials:
        print(f"band trial {int(code)} at {figures['park_level']:.4f} V: {frequency / 1e6:.2f} MHz")
    low, high = ((figures[f"vctrl_{k}"], figures[f"frequency_{k}"]) for k in GAIN_POINTS)
    vctrl, gain = settled_point(low, high, TARGET)
    print(f"band = {band}")
    print(f"vctrl_settled = {vctrl:.5f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    return vctrl, gain


TRIM_NAMES = ["park_level", "trim_code", "missing_measures"] + [
    f"trim_{kind}_{k}" for k in range(5) for kind in ("trial", "up_above", "trial_mv")]
CHARGE_NAMES = ["missing_measures"] + [f"{kind}_{k}" for k in range(3) for kind in ("skew", "charge")]


def trim_search(corner):
    """The trim code that the five-step search on transistors finds from pulsed trials at the park level. The
    run does not depend on vctrl, so the loop bench's run at a corner is the pump bench's, and the second of the
    two takes the first's log."""
    figures, _ = spice.run_deck("pump_trim", "pump_charge.sp", corner,
                                {"trim_cycles": TRIM_CYCLES, "skew_search": 0}, TRIM_NAMES, minutes=20)
    if figures["missing_measures"] != 0:
        raise measure.MeasurementError(f"{figures['missing_measures']:.0f} trim measures not found")
    for k in range(5):
        print(f"trim trial {figures[f'trim_trial_{k}']:.0f}: trial node {figures[f'trim_trial_mv_{k}']:+.2f} mV, "
              f"{'up above down' if figures[f'trim_up_above_{k}'] else 'down above up'}")
    print(f"park_level = {figures['park_level']:.5f}")
    print(f"trim_code = {figures['trim_code']:.0f}")
    return int(figures["trim_code"])


def charge(corner, vctrl, trim, ripple=True):
    """Zero-charge skew at the trim code and vctrl, and the vctrl ripple at the third skew point."""
    figures, folder = spice.run_deck("pump_charge", "pump_charge.sp", corner,
                                     {"vctrl_settled": vctrl, "trim_search": 0, "trim_code": trim,
                                      "skew_search": 1}, CHARGE_NAMES, minutes=20)
    if figures["missing_measures"] != 0:
        raise measure.MeasurementError(f"{figures['missing_measures']:.0f} charge measures not found")
    skews = [figures[f"skew_{k}"] for k in range(3)]
    charges = [figures[f"charge_{k}"] for k in range(3)]
    skew = zero_charge_skew(skews, charges)
    amplitude = None
    if ripple:
        data = measure.read_columns(folder / "ripple.txt", 2)
        amplitude = ripple_amplitude(data[:, 0], data[:, 1], DETECTOR_FREQUENCY, RIPPLE_START, RIPPLE_STOP)
    for k in range(3):
        print(f"skew {skews[k] * 1e12:+.2f} ps: net charge {charges[k] * 1e15:+.4f} fC a cycle")
    print(f"zero_charge_skew_ps = {skew * 1e12:.2f}")
    if ripple:
        print(f"ripple_uv = {amplitude * 1e6:.3f}")
    return skew, amplitude


def main():
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    seed = os.environ.get("SIGNOFF_SEED", "")
    sample = mismatch_sample(corner.header.read_text(), seed)
    print(f"pump bench at corner {corner.name}: {corner.vdd} V, {corner.temp} C, target {TARGET / 1e6:.0f} MHz")

    # A mismatch sample serves the static error row alone, so it leaves out the ripple and spur.
    if sample:
        print(f"mismatch sample {seed.strip()}: static error only")
    vctrl, gain = oscillator(corner)
    trim = trim_search(corner)
    skew, amplitude = charge(corner, vctrl, trim, ripple=not sample)
    print(f"static_phase_error_ps = {abs(skew) * 1e12:.2f}")
    if not sample:
        print(f"reference_spur_dbc = {spur_dbc(gain, amplitude, DETECTOR_FREQUENCY):.2f}")
    spice.close("pump", corner, start)


if __name__ == "__main__":
    spice.guarded("pump", main)
