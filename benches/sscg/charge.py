import math
import sys
import time

import numpy as np

from . import measure, spice
from .measure import MeasurementError

DECK = "characterise_charge.sp"
GEARS = ("wide", "spread")
# Nominal skews of feedback to ref_half, as the deck runs them
SKEWS = {"wide": (-2e-9, -0.5e-9, -0.1e-9, -20e-12, 0.0, 20e-12, 0.1e-9, 0.5e-9, 2e-9),
         "spread": (-19e-9, -10e-9, -4e-9, -1e-9, 0.0, 1e-9, 4e-9, 10e-9, 19e-9)}
# Slope of charge over skew at the outer points, which is the up or the down branch current. The design's
# 10 uA and 4 nA lie inside with room for corners and trim, and half or twice either lies outside.
SLOPE_RANGE = {"wide": (6e-6, 16e-6), "spread": (2.5e-9, 7e-9)}
# Near zero skew the spreading gear's branches carry almost nothing and its switching charge sets the curve:
# at ss it holds -0.0010 fC from 0 to +1 ns at reltol 1e-5, and at ff and 125 C it falls from +0.0076 to
# +0.0051 fC there. Neighbouring points may fall by 0.005 fC, a third of the charge at 4 ns; a curve of the
# wrong sign still fails on its ends and its slopes.
FALL_TOLERANCE = {"wide": 0.01e-15, "spread": 0.005e-15}
# The two clock paths are alike but their detector inputs are not, so the skew at the inputs lies a few
# picoseconds off the sources' (0.9 ps at tt, 3.1 ps at ss); the curve takes the inputs' skew, and a path
# that adds more than this is broken
INPUT_SKEW_TOLERANCE = 10e-12
SKEW_MATCH = 1e-15
RESET_WIDTH_RANGE = (50e-12, 1e-9)


# CURVE

def check_curve(gear, skews, charges):
    """The curve of one gear as float arrays: finite, at the deck's skews, ascending through 0, the charge
    rising with skew within the solver's tolerance and moving at each outer pair of points by a branch
    current."""
    if gear not in GEARS:
        raise MeasurementError(f"no gear named {gear!r}")
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape:
        raise MeasurementError(f"{gear} gear: skews and charges are not one list of equal length")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasurementError(f"{gear} gear: a skew or charge is not a number")
    if np.any(np.diff(skews) <= 0):
        raise MeasurementError(f"{gear} gear: the skews are not strictly ascending")
    if not np.any(skews == 0):
        raise MeasurementError(f"{gear} gear: the skews leave out 0")
    expected = np.asarray(SKEWS[gear])
    if skews.size != expected.size or np.any(np.abs(skews - expected) > SKEW_MATCH):
        raise MeasurementError(f"{gear} gear: skews " + ", ".join(f"{skew * 1e12:.0f}" for skew in skews)
                               + " ps are not the deck's " + ", ".join(f"{skew * 1e12:.0f}" for skew in expected))
    if np.any(np.diff(charges) < -FALL_TOLERANCE[gear]) or charges[-1] <= charges[0]:
        raise MeasurementError(f"{gear} gear: the net charge does not rise with skew")
    low, high = SLOPE_RANGE[gear]
    for side, (first, second) in (("down", (0, 1)), ("up", (-2, -1))):
        slope = (charges[second] - charges[first]) / (skews[second] - skews[first])
        if not low <= slope <= high:
            raise MeasurementError(f"{gear} gear: the charge moves {slope * 1e6:.4g} uA with skew at the {side} end, "
                                   f"not a branch current of {low * 1e6:.3g} to {high * 1e6:.3g} uA")
    return skews, charges


def read_curve(text, gear):
    """Skews, input skews and charges of one gear from the deck's log."""
    count = measure.read_figures(text, [f"{gear}_points"])[f"{gear}_points"]
    if count != int(count) or count < 1:
        raise MeasurementError(f"{gear} gear: {count} points")
    kinds = ("skew", "input_skew", "charge")
    names = [f"{gear}_{kind}_{point}" for point in range(int(count)) for kind in kinds]
    figures = measure.read_figures(text, names)
    return [np.array([figures[f"{gear}_{kind}_{point}"] for point in range(int(count))]) for kind in kinds]


def check_inputs(gear, skews, input_skews):
    """The skew at the detector's inputs must lie near the sources' skew, since both paths are alike, and keep
    their order."""
    worst = float(np.max(np.abs(np.asarray(input_skews, float) - np.asarray(skews, float))))
    if not (worst <= INPUT_SKEW_TOLERANCE and np.all(np.diff(input_skews) > 0)):
        raise MeasurementError(f"{gear} gear: the skew at the detector's inputs is {worst * 1e12:.2f} ps off the "
                               "sources' skew")
    return worst


def check_reset_width(width):
    if not (math.isfinite(width) and RESET_WIDTH_RANGE[0] <= width <= RESET_WIDTH_RANGE[1]):
        raise MeasurementError(f"reset width {width * 1e12:.1f} ps is not a detector's reset pulse")
    return width


# RUN

def charge_curves(corner, vctrl, trim, gears=GEARS):
    """Net charge into the filter a detector cycle against the skew of feedback to ref_half, positive when
    feedback lags, for each gear asked for, and the reset width with the wide gear, from one ngspice start."""
    gears = tuple(gears)
    if not gears or len(set(gears)) != len(gears) or any(gear not in GEARS for gear in gears):
        raise MeasurementError(f"gears {gears!r} are not a selection of {', '.join(GEARS)}")
    if not 0 <= trim < 32 or trim != int(trim):
        raise MeasurementError(f"trim {trim} is not a code")
    parameters = {"vctrl_level": vctrl, "trim_code": int(trim),
                  "run_wide": int("wide" in gears), "run_spread": int("spread" in gears)}
    names = ["missing_measures"] + [f"{gear}_points" for gear in gears] + (["reset_width"] if "wide" in gears else [])
    figures, folder = spice.run_deck("charge", DECK, corner, parameters, names, minutes=30)
    if figures["missing_measures"] != 0:
        raise MeasurementError(f"the charge deck missed {figures['missing_measures']:.0f} measures")

    text = (folder / "run.log").read_text()
    result = {}
    for gear in gears:
        skews, input_skews, charges = read_curve(text, gear)
        check_curve(gear, skews, charges)
        check_inputs(gear, skews, input_skews)
        for skew, input_skew, charge in zip(skews, input_skews, charges):
            print(f"charge, {gear} gear: skew {skew * 1e12:+.1f} ps ({input_skew * 1e12:+.2f} ps at the inputs): "
                  f"{charge * 1e15:+.5f} fC a cycle")
        result[gear] = (np.asarray(input_skews, float), charges)
    if "wide" in gears:
        result["reset_width_s"] = check_reset_width(figures["reset_width"])
        print(f"charge, reset width: {result['reset_width_s'] * 1e12:.1f} ps")
    return result


def main(arguments):
    """VCTRL TRIM [GEAR ...] at the corner that the environment names."""
    try:
        vctrl, trim, gears = float(arguments[0]), int(arguments[1]), tuple(arguments[2:]) or GEARS
    except (IndexError, ValueError):
        raise SystemExit("usage: benches/run_bench charge CORNER VCTRL TRIM [GEAR ...]") from None
    corner = spice.Corner.from_environment()
    start = time.monotonic()
    charge_curves(corner, vctrl, trim, gears)
    spice.close("charge", corner, start)


if __name__ == "__main__":
    spice.guarded("charge", lambda: main(sys.argv[1:]))
