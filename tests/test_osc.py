import numpy as np
import pytest

from benches.sscg import osc


def bands(low_ends, span=1.35):
    low_ends = np.asarray(low_ends, dtype=float)
    return np.column_stack([low_ends, low_ends * span])


def test_margin_of_a_centred_band():
    # A band from 500 to 700 MHz around 600 MHz +-0.5%: 597 MHz and 603 MHz lie 16.1% and 16.3% inside.
    table = np.array([[500e6, 700e6]])
    margin = osc.band_margin(table, 600e6)[0]
    assert margin == pytest.approx(100 * min(700 / 603 - 1, 1 - 500 / 597), rel=1e-9)


def test_margin_is_negative_outside_the_band():
    table = np.array([[650e6, 700e6]])
    assert osc.band_margin(table, 600e6)[0] < 0


def test_coverage_takes_the_worst_ratio():
    # Bands spaced 5% apart cover every ratio; removing the band for 400 MHz leaves 16 the worst.
    table = bands(300e6 * 1.05 ** np.arange(32))
    full, margins = osc.coverage_margin(table)
    assert full == pytest.approx(min(margins.values()))
    thinned = table[table[:, 0] > 380e6]
    worst, margins = osc.coverage_margin(thinned)
    assert min(margins, key=margins.get) == 16 and worst < full


def test_coverage_does_not_depend_on_band_order():
    table = bands(300e6 * 1.05 ** np.arange(32))
    assert osc.coverage_margin(table)[0] == pytest.approx(osc.coverage_margin(table[::-1])[0])


def test_nearest_band_by_centre():
    table = np.array([[700e6, 900e6], [550e6, 650e6], [380e6, 420e6]])
    assert osc.nearest_band(table, 600e6) == 1
    assert osc.nearest_band(table, 810e6) == 0


def test_division_counted_from_edges():
    clocks = np.arange(200) * 1.25e-9
    assert osc.correct_division(clocks, clocks[5::32], 32)
    assert not osc.correct_division(clocks, clocks[5::31], 32)
    assert not osc.correct_division(clocks, clocks[5:70:32], 32)


def test_a_skipped_feedback_edge_is_wrong_division():
    clocks = np.arange(300) * 1.25e-9
    feedback = np.delete(clocks[5::32], 2)
    assert not osc.correct_division(clocks, feedback, 32)


def test_crossing_interpolates_a_rising_difference():
    levels = (1.0, 1.1, 1.2, 1.3)
    assert osc.crossing(levels, (-0.2, -0.1, 0.1, 0.3), 1.15) == pytest.approx(1.15)


def test_crossing_nearest_the_centre_is_taken():
    # The pair clips at the low end and gives a second, spurious rise there.
    levels = (0.9, 1.0, 1.1, 1.2, 1.3)
    differences = (-0.05, 0.02, -0.04, -0.01, 0.03)
    assert osc.crossing(levels, differences, 1.2) == pytest.approx(1.225)
    assert osc.crossing(levels, differences, 0.95) == pytest.approx(0.9 + 0.1 * 0.05 / 0.07)


def test_crossing_that_never_happens_fails():
    from benches.sscg.measure import MeasurementError
    with pytest.raises(MeasurementError):
        osc.crossing((1.0, 1.1), (0.1, 0.2), 1.05)


def test_triangle_run_with_sane_peaks_is_valid():
    figures = {"upper_peak": 0.0577, "upper_threshold": 0.0615, "lower_peak": 0.0604, "lower_threshold": 0.0658}
    assert osc.triangle_valid(figures)


def test_triangle_run_that_ran_away_is_not_valid():
    figures = {"upper_peak": -44.35, "upper_threshold": -47.88, "lower_peak": 44.38, "lower_threshold": 44.19}
    assert not osc.triangle_valid(figures)
    figures = {"upper_peak": 0.0577, "upper_threshold": 0.0615, "lower_peak": 0.0604, "lower_threshold": 0.9}
    assert not osc.triangle_valid(figures)
