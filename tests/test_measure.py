import math

import numpy as np
import pytest

from benches.sscg import measure
from benches.sscg.measure import MeasurementError

PERIOD = 40e-9


def square(edges, period_high, stop, step=5e-12, vdd=1.8, rise=50e-12):
    """A clock with the given rising edges, high for period_high, sampled on a fixed step."""
    time = np.arange(0.0, stop, step)
    voltage = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - period_high) / rise + 0.5, 0, 1)
        voltage += vdd * (up - down)
    return time, voltage


# EDGES

def test_edges_of_a_known_clock():
    edges = [3e-9, 43e-9, 83e-9]
    time, voltage = square(edges, 20e-9, 100e-9)
    found = measure.rising_edges(time, voltage, 0.9)
    assert found == pytest.approx(edges, abs=1e-12)


def test_falling_edges_are_not_counted():
    time, voltage = square([10e-9], 5e-9, 30e-9)
    found = measure.rising_edges(time, voltage, 0.9)
    assert len(found) == 1 and found[0] == pytest.approx(10e-9, abs=1e-12)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        measure.rising_edges([0, 1e-9, 2e-9], [0, float("nan"), 1.8], 0.9)
    with pytest.raises(MeasurementError):
        measure.rising_edges([0, 1e-9], [0, 1, 2], 0.9)


# PHASE ERROR

def reference(count, start=10e-9):
    return start + PERIOD * np.arange(count)


def test_feedback_late_is_positive():
    ref = reference(30)
    errors = measure.phase_errors(ref, ref + 50e-12)
    assert errors == pytest.approx(np.full(30, 50e-12), abs=1e-15)


def test_feedback_early_is_negative():
    ref = reference(30)
    errors = measure.phase_errors(ref, ref - 50e-12)
    assert errors == pytest.approx(np.full(30, -50e-12), abs=1e-15)


def test_feedback_leading_by_60_ps_does_not_read_as_a_late_edge():
    # The next feedback edge after each reference edge lies 39.94 ns later; the nearest is 60 ps early.
    ref = reference(30)
    feedback = ref - 60e-12
    errors = measure.phase_errors(ref, feedback)
    assert errors == pytest.approx(np.full(30, -60e-12), abs=1e-15)
    following = feedback[1:] - ref[:-1]
    assert following == pytest.approx(np.full(29, 39.94e-9), abs=1e-15)


def test_error_wraps_into_half_a_detector_cycle():
    # Feedback 25 ns after each reference edge is 15 ns ahead of the following one.
    ref = reference(10)
    feedback = np.concatenate([[ref[0] - 15e-9], ref + 25e-9])
    errors = measure.phase_errors(ref, feedback)
    assert errors == pytest.approx(np.full(10, -15e-9), abs=1e-15)


def test_missing_feedback_edge_fails():
    ref = reference(10)
    feedback = np.delete(ref + 50e-12, 5)
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, feedback)


def test_missing_feedback_inside_the_run_fails():
    ref = reference(10)
    feedback = ref + 50e-12
    feedback = feedback[feedback < ref[4]]
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, feedback)


def test_no_feedback_at_all_fails():
    with pytest.raises(MeasurementError):
        measure.phase_errors(reference(5), [])


def test_phase_error_from_sampled_clocks():
    ref = reference(25)
    time, ref_wave = square(ref, 20e-9, ref[-1] + 30e-9)
    _, fb_wave = square(ref + 50e-12, 2e-9, ref[-1] + 30e-9)
    errors = measure.phase_errors(measure.rising_edges(time, ref_wave, 0.9),
                                  measure.rising_edges(time, fb_wave, 0.9))
    assert errors == pytest.approx(np.full(25, 50e-12), abs=1e-13)


# LOCK

def test_settled_error_is_locked():
    errors = np.concatenate([np.linspace(500e-12, 40e-12, 30), np.full(20, 40e-12)])
    figures = measure.lock_figures(errors)
    assert figures["locked"] and figures["static_phase_error"] == pytest.approx(40e-12)
    assert figures["spread"] == pytest.approx(0.0, abs=1e-18)


def test_static_error_is_absolute_mean():
    figures = measure.lock_figures(np.full(20, -70e-12))
    assert figures["static_phase_error"] == pytest.approx(70e-12)


def test_swinging_error_is_not_locked():
    # A swing of +-250 ps whose first and last errors are equal, so only the spread shows it.
    swing = 250e-12 * np.sin(2 * np.pi * np.arange(20) / 19)
    for errors in (swing, -swing):
        figures = measure.lock_figures(errors)
        assert not figures["locked"]
        assert figures["drift"] == pytest.approx(0.0, abs=1e-15) and figures["spread"] > 490e-12
        assert figures["worst"] < 300e-12


def test_drift_of_6_ps_is_not_locked():
    for errors in (np.linspace(40e-12, 46e-12, 20), np.linspace(46e-12, 40e-12, 20)):
        figures = measure.lock_figures(errors)
        assert not figures["locked"] and figures["spread"] == pytest.approx(6e-12)


def test_spread_of_4_ps_is_locked_in_both_orders():
    for errors in (np.linspace(40e-12, 44e-12, 20), np.linspace(44e-12, 40e-12, 20)):
        figures = measure.lock_figures(errors)
        assert figures["locked"] and figures["spread"] == pytest.approx(4e-12)
        assert figures["static_phase_error"] == pytest.approx(42e-12)


def test_excursion_between_equal_ends_is_not_locked():
    errors = np.full(20, 40e-12)
    errors[9] = 52e-12
    figures = measure.lock_figures(errors)
    assert not figures["locked"] and figures["drift"] == 0.0 and figures["spread"] == pytest.approx(12e-12)


def test_only_the_last_20_cycles_count():
    errors = np.concatenate([250e-12 * np.array([1, -1] * 10), np.full(20, -30e-12)])
    assert measure.lock_figures(errors)["locked"]
    assert not measure.lock_figures(errors[::-1])["locked"]


def test_error_beyond_window_is_not_locked():
    assert not measure.lock_figures(np.full(20, 350e-12))["locked"]
    assert not measure.lock_figures(np.full(20, -350e-12))["locked"]
    assert measure.lock_figures(np.full(20, 290e-12))["locked"]


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        measure.lock_figures(np.zeros(19))


def test_garbled_errors_fail():
    errors = np.full(20, 40e-12)
    errors[5] = float("nan")
    with pytest.raises(MeasurementError):
        measure.lock_figures(errors)


# FREQUENCY AND SPREAD

def test_frequency_of_known_edges():
    edges = 1e-9 + np.arange(200) / 800e6
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-9)


def test_spread_of_known_pair():
    f_low = 600e6 * (1 - 0.0044)
    f_high = 600e6 * (1 + 0.0044)
    assert measure.centre_spread_pct(f_high, f_low) == pytest.approx(0.88, rel=1e-6)


def test_spread_from_edge_lists():
    low = np.arange(400) / 597.36e6
    high = np.arange(400) / 602.64e6
    spread = measure.centre_spread_pct(measure.frequency(high), measure.frequency(low))
    assert spread == pytest.approx(0.88, rel=1e-3)


def test_swapped_spread_is_negative():
    assert measure.centre_spread_pct(597.36e6, 602.64e6) == pytest.approx(-0.88, rel=1e-3)


def test_incremental_gain_of_a_linear_ring():
    assert measure.incremental_gain(101e6, 99e6, 101e-6, 99e-6) == pytest.approx(1.0)
    assert measure.incremental_gain(100.85e6, 99.15e6, 101e-6, 99e-6) == pytest.approx(0.85)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9, 2e-9])


# NGSPICE OUTPUT

def test_figures_are_read():
    text = "Circuit: loop\nfreq = 8.000000e+08\nvctrl = 0.851\n"
    assert measure.read_figures(text, ["freq", "vctrl"]) == {"freq": 8e8, "vctrl": 0.851}


def test_garbled_log_fails():
    with pytest.raises(MeasurementError):
        measure.read_figures("freq = 8.0e+0#8\n", ["freq"])


def test_failed_measure_fails():
    text = "Error: measure  t1  when(WHEN) : out of interval\nfreq = 8e8\n"
    with pytest.raises(MeasurementError):
        measure.read_figures(text, ["freq"])


def test_missing_figure_fails():
    with pytest.raises(MeasurementError):
        measure.read_figures("vctrl = 0.85\n", ["freq", "vctrl"])


def test_columns_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-9 0.5 1e-9 x\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(path, 4)


def test_columns_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_columns(tmp_path / "absent.txt", 4)


RECOVERED = """Warning: singular matrix:  check nodes xtriangle.low8 and xtriangle.high3
Note: Starting dynamic gmin stepping
Error: 3.14997e+159, 2 out of range for ^
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
freq = 8e8
"""


def test_error_of_a_completed_gmin_stepping_is_recovered():
    assert measure.read_figures(RECOVERED, ["freq"]) == {"freq": 8e8}


def test_error_of_a_stepping_that_never_completed_fails():
    text = RECOVERED.replace("Note: True gmin stepping completed\n", "")
    with pytest.raises(MeasurementError):
        measure.read_figures(text, ["freq"])


def test_small_timestep_fails():
    with pytest.raises(MeasurementError):
        measure.read_figures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nfreq = 8e8\n", ["freq"])
