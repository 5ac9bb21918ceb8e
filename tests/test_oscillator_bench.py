import re

import pytest

from benches.sscg import oscillator, spice
from benches.sscg.measure import MeasurementError

COPY = 12.8e-6


def held(side, frequency, copy=None, scale=1.0):
    """A held trial whose inputs carry the side's wanted currents, the difference scaled by scale; i_copy
    0.5% above or below COPY with the side."""
    copy = COPY * (1 + 0.005 * side) if copy is None else copy
    want_p, want_n = oscillator.held_currents(copy, side)
    mean, half = (want_p + want_n) / 2, (want_p - want_n) / 2
    return {"index": 6 if side == 1 else 7, "side": side, "frequency": frequency, "copy": copy,
            "mod_p": mean + scale * half, "mod_n": mean - scale * half}


# HELD CURRENTS

def test_xhigh_po_known_answer():
    # w 1.38, l 11.2: body 2000 x 11.1408 / 1.324 = 16829.0 ohm, heads 2 x 188.2 / 2.734 = 137.7 ohm.
    assert oscillator.xhigh_po_ohms(1.38, 11.2) == pytest.approx(16966.68, abs=0.05)
    assert oscillator.xhigh_po_ohms(1.38, 22.3408) == pytest.approx(2 * 16966.68 - 137.67, abs=0.1)
    with pytest.raises(ValueError):
        oscillator.xhigh_po_ohms(0.35, 11.2)


def test_threshold_ratio_without_and_with_a_longer_unit():
    assert oscillator.threshold_ratio(0, 0) == pytest.approx(5 / 128)
    unit = oscillator.xhigh_po_ohms(1.38, 11.2)
    doubled = oscillator.xhigh_po_ohms(1.38, 22.4) / unit - 1
    assert oscillator.threshold_ratio(11.2, 11.2) == pytest.approx((10 + doubled) / 256)
    assert oscillator.threshold_ratio(11.2, 0) == pytest.approx((20 + doubled) / 512)
    assert oscillator.threshold_ratio(0, 11.2) == oscillator.threshold_ratio(11.2, 0)
    longer = oscillator.xhigh_po_ohms(1.38, 14.2) / unit - 1
    assert oscillator.threshold_ratio(3.0, 0) == pytest.approx((20 + longer) / 512)
    assert oscillator.THRESHOLD_RATIO == oscillator.threshold_ratio(0, 0)
    assert oscillator.CENTRE_RATIO == 0.5


def test_threshold_ratio_follows_the_triangle_generator():
    text = (spice.ROOT / "analog" / "triangle_generator.sp").read_text()
    lengths = {}
    for line in text.splitlines():
        match = re.match(r"XR(high|low|degen)\w* .*sky130_fd_pr__res_xhigh_po w=([\d.]+) l=([\d.]+)", line)
        if match:
            lengths.setdefault(match.group(1), []).append((float(match.group(2)), float(match.group(3))))
    unit = (oscillator.RESISTOR_WIDTH, oscillator.UNIT_LENGTH)
    assert lengths["degen"] == [unit] * oscillator.DEGENERATION_UNITS
    for string in ("high", "low"):
        last = (oscillator.RESISTOR_WIDTH, round(oscillator.UNIT_LENGTH + oscillator.EXTRA_LENGTHS[string], 4))
        assert sorted(lengths[string]) == sorted([unit] * (oscillator.THRESHOLD_UNITS - 1) + [last])

def test_held_currents_known_answer(monkeypatch):
    monkeypatch.setattr(oscillator, "THRESHOLD_RATIO", 5 / 128)
    assert oscillator.held_currents(COPY, 0) == pytest.approx((6.4e-6, 6.4e-6))
    assert oscillator.held_currents(COPY, 1) == pytest.approx((6.65e-6, 6.15e-6))
    assert oscillator.held_currents(COPY, -1) == pytest.approx((6.15e-6, 6.65e-6))


def test_held_currents_of_a_bad_side_or_copy_fail():
    with pytest.raises(MeasurementError):
        oscillator.held_currents(COPY, 2)
    with pytest.raises(MeasurementError):
        oscillator.held_currents(0.0, 1)
    with pytest.raises(MeasurementError):
        oscillator.held_currents(float("nan"), 1)


def test_check_held_returns_the_difference_per_copy(monkeypatch):
    assert oscillator.check_held(held(1, 8e8)) == pytest.approx(oscillator.THRESHOLD_RATIO)
    monkeypatch.setattr(oscillator, "THRESHOLD_RATIO", 5 / 128)
    assert oscillator.check_held(held(1, 8e8)) == pytest.approx(5 / 128)
    assert oscillator.check_held(held(-1, 8e8)) == pytest.approx(-5 / 128)


def test_check_held_catches_a_factor_of_two_and_swapped_inputs():
    with pytest.raises(MeasurementError):
        oscillator.check_held(held(1, 8e8, scale=2.0))
    with pytest.raises(MeasurementError):
        oscillator.check_held(held(1, 8e8, scale=0.5))
    swapped = held(1, 8e8)
    swapped["mod_p"], swapped["mod_n"] = swapped["mod_n"], swapped["mod_p"]
    with pytest.raises(MeasurementError):
        oscillator.check_held(swapped)


def test_check_held_catches_a_wrong_mean_and_a_missing_current():
    trial = held(1, 8e8)
    trial["mod_p"] *= 2
    trial["mod_n"] *= 2
    with pytest.raises(MeasurementError):
        oscillator.check_held(trial)
    trial = held(1, 8e8)
    del trial["mod_n"]
    with pytest.raises(MeasurementError):
        oscillator.check_held(trial)


# SPREAD

def test_held_spread_known_answer_in_either_order():
    trials = [held(1, 804e6), held(-1, 796e6)]
    for order in (trials, trials[::-1]):
        result = oscillator.held_spread(order)
        assert result["spread"] == pytest.approx(1.0)
        assert result["f_high"] == 804e6 and result["f_low"] == 796e6
        assert result["copy"] == pytest.approx(COPY)
        assert result["gain"] == pytest.approx(1.0)


def test_held_spread_of_swapped_frequencies_is_negative():
    assert oscillator.held_spread([held(1, 796e6), held(-1, 804e6)])["spread"] == pytest.approx(-1.0)


def test_held_spread_catches_swapped_sides():
    upper, lower = held(1, 804e6), held(-1, 796e6)
    upper["side"], lower["side"] = -1, 1
    with pytest.raises(MeasurementError):
        oscillator.held_spread([upper, lower])


def test_held_spread_needs_one_trial_at_each_extreme():
    with pytest.raises(MeasurementError):
        oscillator.held_spread([held(1, 804e6)])
    with pytest.raises(MeasurementError):
        oscillator.held_spread([held(1, 804e6), held(1, 804e6)])
    with pytest.raises(MeasurementError):
        oscillator.held_spread([held(1, 804e6), held(0, 800e6)])
    with pytest.raises(MeasurementError):
        oscillator.held_spread([held(1, 804e6), held(-1, float("nan"))])


# SEARCH

def search_trial(index, phase, band, current, frequency):
    return {"index": index, "phase": phase, "side": 0, "band": band, "current": current, "frequency": frequency}


def test_chosen_trial_is_the_nearest_in_the_band():
    trials = [search_trial(0, 0, 15, 20e-6, 400e6), search_trial(1, 0, 3, 20e-6, 798e6),
              search_trial(2, 3, 3, 20.05e-6, 800.5e6), search_trial(3, 3, 3, 20.04e-6, 799.8e6)]
    assert oscillator.chosen_trial(trials, 3, 20e-6, 800e6)["index"] == 3
    assert oscillator.chosen_trial(trials[:2], 3, 20e-6, 800e6)["index"] == 1


def test_chosen_trial_of_a_step_in_another_band_or_none_fails():
    trials = [search_trial(1, 0, 3, 20e-6, 798e6), search_trial(2, 3, 2, 20.05e-6, 800.5e6)]
    with pytest.raises(MeasurementError):
        oscillator.chosen_trial(trials, 3, 20e-6, 800e6)
    with pytest.raises(MeasurementError):
        oscillator.chosen_trial([], 3, 20e-6, 800e6)


# DECK TEXT

def test_output_buffer_included_only_where_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt oscillator a b\n.ends\n")
    assert "output_buffer.sp" in oscillator.load_lines(netlist)
    netlist.write_text(".subckt oscillator a b\n.ends\n.SUBCKT output_buffer clk clk_out vdd vss\n.ends\n")
    assert "output_buffer.sp" not in oscillator.load_lines(netlist)


def test_stimulus_turns_spread_and_enable_on_through_inverters():
    lines = oscillator.stimulus_lines().splitlines()
    assert "Vspread_on_in spread_on_in 0 {0}" in lines
    assert "Venable_in enable_in 0 {0}" in lines
    assert all(f"Vband{bit}_in band{bit}_in 0 {{0}}" in lines for bit in range(5))
    assert any(line.startswith("Rrun_source") for line in lines)
