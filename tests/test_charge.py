import math

import numpy as np
import pytest

from benches.sscg import charge
from benches.sscg.measure import MeasurementError

CURRENT = {"wide": 10e-6, "spread": 4e-9}
OFFSET = {"wide": 0.3e-15, "spread": 0.002e-15}


def curve(gear, current=None, offset=None):
    skews = np.array(charge.SKEWS[gear])
    current = CURRENT[gear] if current is None else current
    return skews, (OFFSET[gear] if offset is None else offset) + current * skews


def log_text(gear, skews, charges, input_skews=None, points=None):
    input_skews = skews if input_skews is None else input_skews
    lines = [f"{gear}_skew_{k} = {skew:.6g}\n{gear}_input_skew_{k} = {measured:.6g}\n"
             f"{gear}_charge_{k} = {value:.6g}"
             for k, (skew, measured, value) in enumerate(zip(skews, input_skews, charges))]
    lines.append(f"{gear}_points = {len(skews) if points is None else points}")
    return "\n".join(lines) + "\n"


# CURVE

@pytest.mark.parametrize("gear", charge.GEARS)
def test_curve_of_a_branch_current_passes(gear):
    skews, charges = charge.check_curve(gear, *curve(gear))
    assert skews.size == 9 and charges[4] == pytest.approx(OFFSET[gear])


def test_unequal_branch_currents_pass():
    skews = np.array(charge.SKEWS["wide"])
    charges = np.where(skews > 0, 9e-6 * skews, 11e-6 * skews) + 0.3e-15
    charge.check_curve("wide", skews, charges)


@pytest.mark.parametrize("gear", charge.GEARS)
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_the_branch_current_fails(gear, factor):
    with pytest.raises(MeasurementError, match="branch current"):
        charge.check_curve(gear, *curve(gear, current=factor * CURRENT[gear]))


@pytest.mark.parametrize("end", [0, -1])
def test_a_factor_of_two_at_one_end_fails(end):
    skews, charges = curve("wide")
    neighbour = 1 if end == 0 else -2
    charges[end] = charges[neighbour] + 2 * CURRENT["wide"] * (skews[end] - skews[neighbour])
    with pytest.raises(MeasurementError, match="branch current"):
        charge.check_curve("wide", skews, charges)


@pytest.mark.parametrize("gear", charge.GEARS)
def test_a_falling_curve_fails(gear):
    skews, charges = curve(gear, current=-CURRENT[gear])
    with pytest.raises(MeasurementError, match="does not rise"):
        charge.check_curve(gear, skews, charges)


@pytest.mark.parametrize("gear", charge.GEARS)
def test_a_flat_stretch_within_the_tolerance_passes_and_a_larger_fall_fails(gear):
    skews, charges = curve(gear)
    charges[5] = charges[4] - 0.8 * charge.FALL_TOLERANCE[gear]
    charge.check_curve(gear, skews, charges)
    charges[5] = charges[4] - 2 * charge.FALL_TOLERANCE[gear]
    with pytest.raises(MeasurementError, match="does not rise"):
        charge.check_curve(gear, skews, charges)


def test_a_missing_point_fails():
    skews, charges = curve("wide")
    with pytest.raises(MeasurementError, match="not the deck's"):
        charge.check_curve("wide", np.delete(skews, 7), np.delete(charges, 7))


def test_a_missing_zero_fails():
    skews, charges = curve("spread")
    with pytest.raises(MeasurementError, match="leave out 0"):
        charge.check_curve("spread", np.delete(skews, 4), np.delete(charges, 4))


@pytest.mark.parametrize("where", ["skew", "charge"])
def test_a_value_that_is_not_a_number_fails(where):
    skews, charges = curve("wide")
    (skews if where == "skew" else charges)[3] = math.nan
    with pytest.raises(MeasurementError, match="not a number"):
        charge.check_curve("wide", skews, charges)


def test_unsorted_skews_fail():
    skews, charges = curve("wide")
    order = [0, 1, 2, 4, 3, 5, 6, 7, 8]
    with pytest.raises(MeasurementError, match="ascending"):
        charge.check_curve("wide", skews[order], charges[order])


def test_lengths_that_differ_fail():
    skews, charges = curve("wide")
    with pytest.raises(MeasurementError, match="equal length"):
        charge.check_curve("wide", skews, charges[:-1])


def test_an_unknown_gear_fails():
    with pytest.raises(MeasurementError, match="no gear"):
        charge.check_curve("nogear", *curve("wide"))


# DECK OUTPUT

def test_curve_is_read_from_the_log():
    skews, charges = curve("spread")
    read = charge.read_curve(log_text("spread", skews, charges), "spread")
    assert np.allclose(read[0], skews, rtol=1e-5, atol=0) and np.allclose(read[2], charges, rtol=1e-5, atol=0)


def test_a_garbled_line_fails():
    skews, charges = curve("wide")
    text = log_text("wide", skews, charges).replace("wide_charge_5 = ", "wide_charge_5 = 3.3e-1x")
    with pytest.raises(MeasurementError, match="wide_charge_5"):
        charge.read_curve(text, "wide")


def test_a_line_missing_from_the_log_fails():
    skews, charges = curve("wide")
    text = "\n".join(line for line in log_text("wide", skews, charges).splitlines() if "wide_charge_2 " not in line)
    with pytest.raises(MeasurementError, match="wide_charge_2"):
        charge.read_curve(text, "wide")


def test_a_missing_point_count_fails():
    skews, charges = curve("wide")
    text = "\n".join(line for line in log_text("wide", skews, charges).splitlines() if "points" not in line)
    with pytest.raises(MeasurementError, match="wide_points"):
        charge.read_curve(text, "wide")


def test_an_input_skew_off_the_sources_fails():
    skews = np.array(charge.SKEWS["wide"])
    assert charge.check_inputs("wide", skews, skews + 0.9e-12) == pytest.approx(0.9e-12)
    with pytest.raises(MeasurementError, match="inputs"):
        charge.check_inputs("wide", skews, skews + np.where(skews > 0, 12e-12, 0))


def test_reset_width_outside_a_reset_pulse_fails():
    assert charge.check_reset_width(270e-12) == 270e-12
    for width in (0.0, -270e-12, 5e-9, math.nan):
        with pytest.raises(MeasurementError, match="reset width"):
            charge.check_reset_width(width)


def test_gears_outside_the_selection_fail():
    for gears in ((), ("wide", "wide"), ("nogear",)):
        with pytest.raises(MeasurementError, match="gears"):
            charge.charge_curves(None, 0.85, 21, gears)


def test_input_skews_out_of_order_fail():
    skews = np.array(charge.SKEWS["wide"])
    swapped = skews.copy()
    swapped[[3, 5]] = swapped[[5, 3]]
    with pytest.raises(MeasurementError, match="inputs"):
        charge.check_inputs("wide", skews, swapped)
