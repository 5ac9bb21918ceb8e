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
    assert list(phases) == ["approach", "tail"]
    assert phases["approach"] < phases["tail"]
    assert loop.RUN_TIME - phases["tail"] >= loop.measure.LOCK_CYCLES * loop.DETECTOR_PERIOD


def test_tight_tail_too_short_for_the_lock_test_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.tolerance_phases(run_time=loop.TAIL_FROM + 10 * loop.DETECTOR_PERIOD)


def test_phase_changes_at_their_stops_pass():
    phases = {"approach": 1.3e-6, "tail": 7e-6}
    figures = {"approach_reached": 1.3004e-6, "tail_reached": 7.0009e-6}
    loop.check_phases(figures, phases, 1e-9, "settling")


def test_phase_change_before_its_stop_fails():
    phases = {"approach": 1.3e-6, "tail": 7e-6}
    figures = {"approach_reached": 1.3004e-6, "tail_reached": 6.2e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases(figures, phases, 1e-9, "settling")


def test_phase_change_long_after_its_stop_fails():
    phases = {"approach": 1.3e-6, "tail": 7e-6}
    figures = {"approach_reached": 1.3004e-6, "tail_reached": 8e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases(figures, phases, 1e-9, "settling")


def test_missing_phase_change_fails():
    phases = {"approach": 1.3e-6, "tail": 7e-6}
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_phases({"approach_reached": 1.3004e-6}, phases, 1e-9, "settling")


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


# TEN CYCLES FROM LOCK

def test_static_error_keeps_its_sign():
    errors = np.concatenate([np.linspace(500e-12, 10e-12, 30), np.full(20, -8e-12)])
    assert loop.static_error(errors) == pytest.approx(-8e-12)
    assert loop.static_error(-errors) == pytest.approx(8e-12)


def test_static_error_reads_the_last_cycles_only():
    errors = np.concatenate([np.full(10, 1e-9), np.full(10, 2e-12), np.full(10, 4e-12)])
    assert loop.static_error(errors) == pytest.approx(3e-12)


def test_static_error_of_too_few_or_garbled_errors_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.static_error(np.full(19, 1e-12))
    with pytest.raises(loop.measure.MeasurementError):
        loop.static_error(np.concatenate([np.full(19, 1e-12), [np.nan]]))


def test_start_offset_of_the_last_trial():
    trials = [(0.851663, 52.1e-6), (0.851542, 6.3e-6), (0.851526, -1.2e-6)]
    assert loop.start_offset(trials, 5e-6) == (0.851526, -1.2e-6)
    assert loop.start_offset(trials[:2]) == (0.851542, 6.3e-6)


def test_start_offset_outside_the_tolerance_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.start_offset([(0.85, 1e-6), (0.86, 1e-5)], 5e-6)
    with pytest.raises(loop.measure.MeasurementError):
        loop.start_offset([(0.85, -1e-5)], 5e-6)


def test_start_offset_without_trials_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.start_offset([])
    with pytest.raises(loop.measure.MeasurementError):
        loop.start_offset(loop.pairs("offset_trial = 0.85 nan\n", "offset_trial"))


def test_correction_per_cycle_of_a_known_sequence():
    errors = np.array([110e-12, 108e-12, 104e-12, 99e-12, 94e-12])
    assert loop.correction_per_cycle(errors) == pytest.approx(-4e-12)
    assert loop.correction_per_cycle(errors[::-1]) == pytest.approx(4e-12)
    assert loop.correction_per_cycle(-errors) == pytest.approx(4e-12)


def test_correction_of_one_error_or_a_garbled_one_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.correction_per_cycle(np.array([1e-10]))
    with pytest.raises(loop.measure.MeasurementError):
        loop.correction_per_cycle(np.array([1e-10, np.nan, 9e-11]))


def test_every_cycle_corrects_towards_the_static_error():
    assert loop.every_cycle_corrects(np.array([105e-12, 103e-12, 99e-12, 95e-12]), 5e-12)
    assert loop.every_cycle_corrects(np.array([-95e-12, -93e-12, -89e-12, -85e-12]), 5e-12)


def test_a_cycle_that_moves_away_or_past_the_static_error_fails():
    assert not loop.every_cycle_corrects(np.array([105e-12, 103e-12, 104e-12, 95e-12]), 5e-12)
    assert not loop.every_cycle_corrects(np.array([105e-12, 107e-12, 109e-12, 111e-12]), 5e-12)
    assert not loop.every_cycle_corrects(np.array([105e-12, 50e-12, 2e-12]), 5e-12)
    assert not loop.every_cycle_corrects(np.array([5e-12, 4e-12]), 5e-12)


def test_every_cycle_of_garbled_errors_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.every_cycle_corrects(np.array([105e-12]), 5e-12)
    with pytest.raises(loop.measure.MeasurementError):
        loop.every_cycle_corrects(np.array([105e-12, np.nan]), 5e-12)


def test_correction_agreement_of_equal_corrections_is_zero():
    assert loop.correction_agreement_pct(-3.1e-12, -3.1e-12) == pytest.approx(0)


def test_correction_agreement_catches_a_factor_of_two_either_way():
    assert loop.correction_agreement_pct(-6e-12, -3e-12) == pytest.approx(100)
    assert loop.correction_agreement_pct(-3e-12, -6e-12) == pytest.approx(50)
    assert loop.correction_agreement_pct(-6e-12, -3e-12) > loop.CORRECTION_AGREEMENT_PCT
    assert loop.correction_agreement_pct(-3e-12, -6e-12) > loop.CORRECTION_AGREEMENT_PCT


def test_correction_agreement_catches_the_wrong_sign():
    assert loop.correction_agreement_pct(3e-12, -3e-12) == pytest.approx(200)
    assert loop.correction_agreement_pct(-3e-12, 3e-12) == pytest.approx(200)


def test_correction_agreement_within_the_bound():
    assert loop.correction_agreement_pct(-3.3e-12, -3e-12) == pytest.approx(10)
    assert loop.correction_agreement_pct(-3.3e-12, -3e-12) <= loop.CORRECTION_AGREEMENT_PCT


def test_correction_agreement_against_nothing_or_garbled_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.correction_agreement_pct(-3e-12, 0.0)
    with pytest.raises(loop.measure.MeasurementError):
        loop.correction_agreement_pct(float("nan"), -3e-12)


def test_start_checked_against_the_intended_error():
    figures = {"shift": 1.5e-9}
    loop.check_start(figures, np.array([103e-12, 100e-12]), "transistor", 101e-12, 5e-12)
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_start(figures, np.array([110e-12, 100e-12]), "transistor", 101e-12, 5e-12)
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_start(figures, np.array([-101e-12, 100e-12]), "transistor", 101e-12, 5e-12)
    with pytest.raises(loop.measure.MeasurementError):
        loop.check_start({"shift": 9.5e-9}, np.array([101e-12]), "transistor", 101e-12, 5e-12)


def test_response_of_a_pair_of_runs():
    upper = np.array([101e-12, 99e-12, 95e-12])
    lower = np.array([-99e-12, -96e-12, -91e-12])
    assert loop.response(upper, lower) == pytest.approx(np.array([100e-12, 97.5e-12, 93e-12]))
    assert loop.response(lower, upper) == pytest.approx(-np.array([100e-12, 97.5e-12, 93e-12]))


def test_response_cancels_a_common_drift():
    settled = np.array([100e-12, 97e-12, 92e-12, 86e-12])
    drift = np.array([0, 0.4e-12, 0.8e-12, 1.2e-12]) - 18e-12
    assert loop.response(settled + drift, -settled + drift) == pytest.approx(settled)


def test_response_of_unequal_or_garbled_runs_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.response(np.array([1e-10, 9e-11]), np.array([-1e-10]))
    with pytest.raises(loop.measure.MeasurementError):
        loop.response(np.array([1e-10, np.nan]), np.array([-1e-10, -9e-11]))


def write_pair(folder, columns, errors_by_run, clock=False, edges=5, shift=0.0, end=None):
    """Runs from lock with their reference edges moved by shift, ending 5 ns after the last edge unless end is
    given."""
    step = 5e-12
    reference_edges = 50e-9 + shift + 40e-9 * np.arange(edges)
    time = np.arange(0, end if end is not None else reference_edges[-1] + 5e-9, step)
    for name, errors in errors_by_run.items():
        reference = 1.8 * np.any([(time >= edge) & (time < edge + 20e-9) for edge in reference_edges], axis=0)
        feedback_edges = reference_edges[:len(errors)] + np.array(errors)
        feedback = 1.8 * np.any([(time >= edge) & (time < edge + 20e-9) for edge in feedback_edges], axis=0)
        vectors = [reference, feedback, np.full_like(time, 0.85)] + ([np.zeros_like(time)] if clock else [])
        np.savetxt(folder / name, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_paired_errors_read_both_runs(tmp_path):
    upper = [101e-12, 99e-12, 96e-12, 92e-12, 87e-12]
    lower = [-99e-12, -97e-12, -94e-12, -90e-12, -85e-12]
    write_pair(tmp_path, 6, {"edges.txt": upper, "edges_lower.txt": lower})
    runs = loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)
    assert runs[0][0] == pytest.approx(upper, abs=6e-12) and runs[1][0] == pytest.approx(lower, abs=6e-12)


def test_paired_errors_without_the_lower_run_fail(tmp_path):
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 5})
    with pytest.raises(loop.measure.MeasurementError):
        loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)


def test_paired_errors_of_a_run_with_a_cycle_too_many_fail(tmp_path):
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 6, "edges_lower.txt": [-99e-12] * 6}, edges=6)
    with pytest.raises(loop.measure.MeasurementError):
        loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)


def test_paired_errors_with_the_last_feedback_edge_after_the_end_fail(tmp_path):
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 4 + [6e-9], "edges_lower.txt": [-99e-12] * 5})
    with pytest.raises(loop.measure.MeasurementError):
        loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)


def test_paired_errors_of_a_short_run_fail(tmp_path):
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 5, "edges_lower.txt": [-99e-12] * 5})
    with pytest.raises(loop.measure.MeasurementError):
        loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 90e-9)


SETTLING_UPPER = np.array([101e-12, 99.3e-12, 96.4e-12, 92.5e-12, 87.6e-12])
SETTLING_LOWER = np.array([-99e-12, -97.3e-12, -94.4e-12, -90.5e-12, -85.6e-12])


def judged(upper, lower, static=1e-12, changes=(0.3e-3, -0.3e-3), count_ok=True):
    settling = (SETTLING_UPPER, SETTLING_LOWER)
    modelled = (SETTLING_UPPER * 1.05, SETTLING_LOWER * 1.05)
    return loop.judge_ten_cycles(static, (np.array(upper), np.array(lower)), changes, count_ok, settling, modelled)


def scaled(factor):
    """The settling pair with its response scaled about the static error of 1 ps."""
    return [factor * (run - 1e-12) + 1e-12 for run in (SETTLING_UPPER, SETTLING_LOWER)]


def test_ten_cycles_from_lock_pass():
    assert judged(*scaled(1.0))
    assert judged(*scaled(1.08))


def test_ten_cycles_with_an_own_static_error_pass():
    drift = np.linspace(0, -3e-12, 5)
    upper, lower = scaled(1.0)
    assert judged(upper + drift, lower + drift)


def test_ten_cycles_with_half_or_twice_the_correction_fail():
    half = [run[0] + (run - run[0]) / 2 for run in (SETTLING_UPPER, SETTLING_LOWER)]
    double = [run[0] + (run - run[0]) * 2 for run in (SETTLING_UPPER, SETTLING_LOWER)]
    assert not judged(*half)
    assert not judged(*double)


def test_ten_cycles_of_the_wrong_sign_fail():
    reversed_runs = [run[0] - (run - run[0]) for run in (SETTLING_UPPER, SETTLING_LOWER)]
    assert not judged(*reversed_runs)
    assert not judged(SETTLING_UPPER, SETTLING_LOWER, changes=(-0.3e-3, -0.3e-3))
    assert not judged(SETTLING_UPPER, SETTLING_LOWER, changes=(0.3e-3, 0.3e-3))


def test_ten_cycles_outside_the_lock_window_or_miscounted_fail():
    assert not judged(SETTLING_UPPER + 250e-12, SETTLING_LOWER + 250e-12, static=251e-12)
    assert not judged(SETTLING_UPPER, SETTLING_LOWER, count_ok=False)


def test_ten_cycles_with_a_shared_first_cycle_move_pass():
    # The ff run: both runs move about +0.7 ps in the first cycle, so the upper run's first cycle goes the wrong
    # way while the paired response still corrects every cycle.
    upper = np.array([95.9e-12, 96.22e-12, 91.74e-12, 86.19e-12, 81.33e-12])
    lower = np.array([-98.05e-12, -97.05e-12, -93.05e-12, -86.15e-12, -78.85e-12])
    settling = (np.array([102.75e-12, 100.3e-12, 96.56e-12, 91.66e-12, 86.11e-12]),
                np.array([-97.07e-12, -94.28e-12, -89.58e-12, -83.89e-12, -77.74e-12]))
    changes = (0.34e-3, -0.37e-3)
    assert loop.judge_ten_cycles(2.94e-12, (upper, lower), changes, True, settling, settling)
    turned = lower + np.array([0, 0, 0, 8e-12, 16e-12])
    assert not loop.judge_ten_cycles(2.94e-12, (upper, turned), changes, True, settling, settling)


def test_runs_from_lock_keep_every_cycle_of_a_late_shifted_reference(tmp_path):
    # A shift near the limit still leaves five counted cycles at the end that the benches give their runs.
    last = 50e-9 + 40e-9 * 4
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 5, "edges_lower.txt": [-99e-12] * 5}, shift=8.5e-9,
               end=loop.run_stop(last))
    runs = loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)
    assert runs[1][0] == pytest.approx([-99e-12] * 5, abs=6e-12)


def test_runs_from_lock_that_end_before_a_shifted_edge_fail(tmp_path):
    # The ss case: a 2.74 ns late edge past a run that ended 5 ns after the unshifted one
    last = 50e-9 + 40e-9 * 4
    write_pair(tmp_path, 6, {"edges.txt": [101e-12] * 5, "edges_lower.txt": [-99e-12] * 5}, shift=2.74e-9,
               end=last + loop.RUN_TAIL)
    with pytest.raises(loop.measure.MeasurementError):
        loop.paired_errors(loop.spice.Corner("tt", 1.8, 27, None, None, None), tmp_path, 6, 10e-9)
