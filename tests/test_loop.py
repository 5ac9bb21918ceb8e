import numpy as np
import pytest

from benches.sscg import loop, spice


def test_fit_of_a_known_tuning_curve():
    # f = 800 MHz + 380 MHz/V (v - 0.73) + 100 MHz/V^2 (v - 0.73)^2
    curve = lambda v: 800e6 + 380e6 * (v - 0.73) + 100e6 * (v - 0.73) ** 2
    points = [(v, curve(v)) for v in (0.63, 0.83, 0.75, 1.1)]
    f0, gain, curvature = loop.settled_frequency_fit(points, 0.73)
    assert f0 == pytest.approx(800e6, rel=1e-9)
    assert gain == pytest.approx(380e6, rel=1e-6)
    assert curvature == pytest.approx(100e6, rel=1e-4)


def test_fit_uses_the_nearest_points():
    points = [(0.5, 1.0), (0.72, 800e6 - 0.01 * 380e6), (0.73, 800e6), (0.74, 800e6 + 0.01 * 380e6), (1.2, 5e9)]
    f0, gain, _ = loop.settled_frequency_fit(points, 0.73)
    assert gain == pytest.approx(380e6, rel=1e-6) and f0 == pytest.approx(800e6, rel=1e-9)


def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Corner(name="ss", vdd=1.71, temp=125, header=header, netlist=netlist, folder=tmp_path)


def test_corner_moved_to_another_temperature_and_supply(tmp_path):
    moved = corner(tmp_path, "* ss\n.include models.spice\n.temp 125\n.param vdd=1.71\n").at(-40, 1.89)
    text = moved.header.read_text()
    assert ".temp -40" in text and ".param vdd=1.89" in text
    assert ".temp 125" not in text and "vdd=1.71" not in text
    assert ".include models.spice" in text and moved.vdd == 1.89 and moved.temp == -40


def test_corner_without_a_temperature_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        corner(tmp_path, "* ss\n.param vdd=1.71\n").at(-40, 1.89)


# BAND SEARCH

TARGET = 800e6


def ladder(first=1000e6, ratio=0.97):
    """Band frequencies falling by 3% a code from band 0."""
    return {code: first * ratio ** code for code in range(32)}


def search_trials(frequencies, target=TARGET):
    band, trials = 0, []
    for bit in reversed(range(5)):
        code = band | (1 << bit)
        trials.append((float(code), frequencies[code]))
        if frequencies[code] >= target:
            band = code
    return trials


def test_search_keeps_the_slowest_band_at_or_above_the_target():
    frequencies = ladder()
    found = loop.searched_band(search_trials(frequencies), TARGET)
    assert frequencies[found] >= TARGET > frequencies[found + 1] and found == 7


def test_search_out_of_order_fails():
    trials = search_trials(ladder())
    with pytest.raises(loop.measure.MeasurementError):
        loop.searched_band(trials[1:] + trials[:1], TARGET)


def test_nearest_band_takes_the_slower_neighbour_when_nearer():
    # Band 7 runs 2.5% above the target and band 8 0.5% below it.
    assert loop.nearest_band([(7.0, 820e6), (8.0, 796e6)], 7, TARGET) == 8


def test_nearest_band_keeps_the_found_band_when_nearer():
    assert loop.nearest_band([(7.0, 804e6), (8.0, 780e6)], 7, TARGET) == 7


def test_nearest_band_takes_the_faster_neighbour_of_a_band_below_the_target():
    assert loop.nearest_band([(0.0, 790e6), (1.0, 760e6)], 1, TARGET) == 0
    assert loop.nearest_band([(0.0, 830e6), (1.0, 790e6)], 1, TARGET) == 1


def test_nearest_band_compares_ratios():
    # 10% above and 9.5% below: the lower band is nearer in hertz, the upper one in ratio (ln 1.1 < -ln 0.905).
    assert loop.nearest_band([(7.0, 880e6), (8.0, 724e6)], 7, TARGET) == 7


def test_nearest_band_without_its_neighbour_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.nearest_band([(7.0, 820e6)], 7, TARGET)


def test_slowest_band_has_no_slower_neighbour():
    assert loop.nearest_band([(31.0, 820e6)], 31, TARGET) == 31


# DECK OUTPUT

def test_pairs_of_a_log():
    text = "band_trial = 16 4.16743E+08\nother = 3\nband_trial = 8 5.73906E+08\n"
    assert loop.pairs(text, "band_trial") == [(16.0, 416.743e6), (8.0, 573.906e6)]


def test_garbled_pair_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.pairs("secant_point =  8.07951E+08\n", "secant_point")
    with pytest.raises(loop.measure.MeasurementError):
        loop.pairs("secant_point = 0.82 nan\n", "secant_point")


def test_missing_pairs_fail():
    with pytest.raises(loop.measure.MeasurementError):
        loop.pairs("band = 2\n", "band_trial")


# CORRECTION

def test_late_feedback_corrected_upwards():
    assert loop.correction_right_sign(np.array([1.0e-9, 0.6e-9, 0.2e-9]), 0.5e-3)


def test_late_feedback_with_falling_vctrl_is_the_wrong_sign():
    assert not loop.correction_right_sign(np.array([1.0e-9, 0.6e-9, 0.2e-9]), -0.5e-3)


def test_early_feedback_corrected_downwards():
    assert loop.correction_right_sign(np.array([-1.0e-9, -0.4e-9]), -0.2e-3)
    assert not loop.correction_right_sign(np.array([-1.0e-9, -1.4e-9]), -0.2e-3)


def test_growing_error_is_the_wrong_sign():
    assert not loop.correction_right_sign(np.array([1.0e-9, 3.0e-9, 11.0e-9]), 40e-3)


def test_clock_counts_from_a_saved_run():
    step = 5e-12
    time = np.arange(0, 200e-9, step)
    clock = 1.8 * ((time * 800e6) % 1 < 0.5)
    feedback = 1.8 * (((time - 0.3e-9) * 25e6) % 1 < 0.1) * (time > 0.3e-9)
    data = np.column_stack([time, np.zeros_like(time), time, feedback, time, np.zeros_like(time), time, clock])
    counts = loop.clock_counts(loop.spice.Corner("tt", 1.8, 27, None, None, None), data)
    assert counts == [32, 32, 32, 32]


# TOLERANCE PHASES

def test_tolerance_phases_in_order_and_covering_the_lock_test():
    phases = loop.tolerance_phases()
    assert list(phases) == ["approach", "recovery", "tail"]
    assert phases["approach"] < phases["recovery"] < phases["tail"]
    assert loop.RUN_TIME - phases["tail"] >= loop.measure.LOCK_CYCLES * loop.DETECTOR_PERIOD


def test_tight_tail_too_short_for_the_lock_test_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.tolerance_phases(run_time=loop.TAIL_FROM + 10 * loop.DETECTOR_PERIOD)


def test_phase_changes_at_their_stops_pass():
    phases = {"approach": 200e-9, "recovery": 2.5e-6, "tail": 7e-6}
    figures = {"approach_reached": 200.4e-9, "recovery_reached": 2.5e-6, "tail_reached": 7.0009e-6}
    loop.check_phases(figures, phases, 1e-9, "settling")


def test_phase_change_before_its_stop_fails():
    phases = {"approach": 200e-9, "recovery": 2.5e-6, "tail": 7e-6}
    figures = {"approach_reached": 200.4e-9, "recovery_reached": 2.5e-6, "tail_reached": 6.2e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases(figures, phases, 1e-9, "settling")


def test_phase_change_long_after_its_stop_fails():
    phases = {"approach": 200e-9, "recovery": 2.5e-6, "tail": 7e-6}
    figures = {"approach_reached": 200.4e-9, "recovery_reached": 2.5e-6, "tail_reached": 8e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases(figures, phases, 1e-9, "settling")


def test_missing_phase_change_fails():
    phases = {"approach": 200e-9, "recovery": 2.5e-6, "tail": 7e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases({"approach_reached": 200.4e-9, "recovery_reached": 2.5e-6}, phases, 1e-9, "settling")


STOP_LOG = """settling_done = 1
9 : condition met: stop  when time > 2e-07
doAnalyses: pause requested

run simulation interrupted
10: condition met: stop  when time > 2.5e-06
doAnalyses: pause requested

simulation interrupted
"""


def test_planned_stops_leave_no_error():
    text = loop.planned_stops_removed(STOP_LOG, [200e-9, 2.5e-6, 7e-6])
    assert "interrupted" not in text and "settling_done = 1" in text
    assert loop.measure.read_figures(text, ["settling_done"]) == {"settling_done": 1.0}


def test_unplanned_stop_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.planned_stops_removed(STOP_LOG, [200e-9, 7e-6])


def test_interruption_without_a_stop_stays_an_error():
    text = loop.planned_stops_removed(STOP_LOG + "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted\n",
                                      [200e-9, 2.5e-6])
    with pytest.raises(loop.measure.MeasurementError):
        loop.measure.read_figures(text, ["settling_done"])
