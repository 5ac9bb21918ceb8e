import math

import numpy as np
import pytest

from benches.sscg import measure, pump, spice

CURRENT = 10e-6


def linear_charges(skews, offset):
    return [offset + CURRENT * skew for skew in skews]


# ZERO-CHARGE SKEW

def test_zero_charge_skew_with_net_up_charge_lies_early():
    skews = [0.0, -40e-12, -20e-12]
    skew = pump.zero_charge_skew(skews, linear_charges(skews, 0.3e-15))
    assert skew == pytest.approx(-30e-12, abs=1e-16)


def test_zero_charge_skew_with_net_down_charge_lies_late():
    skews = [0.0, 40e-12, 20e-12]
    skew = pump.zero_charge_skew(skews, linear_charges(skews, -0.3e-15))
    assert skew == pytest.approx(30e-12, abs=1e-16)


def test_zero_charge_skew_takes_the_tightest_bracket():
    # A kink outside the bracket around the zero must not move the answer.
    skews = [-100e-12, -32e-12, -28e-12, 50e-12]
    charges = [-2e-15, -0.02e-15, 0.02e-15, 0.9e-15]
    assert pump.zero_charge_skew(skews, charges) == pytest.approx(-30e-12, abs=1e-16)


def test_zero_charge_skew_near_zero_takes_its_slope_from_all_points():
    # Two points 0.3 ps apart bracket the zero, and the solver's 0.03 fC between them alone would read
    # 100 uA; the line through all three points reads about 11 uA.
    skews, charges = [0.0, -20e-12, -0.3e-12], [0.02e-15, -0.2e-15, -0.01e-15]
    assert pump.zero_charge_skew(skews, charges) == pytest.approx(-0.2e-12, abs=1e-16)


def test_zero_charge_skew_exact_zero():
    assert pump.zero_charge_skew([0.0, 10e-12], [0.0, 0.1e-15]) == 0.0


def test_zero_charge_skew_without_bracket_fails():
    with pytest.raises(measure.MeasurementError):
        pump.zero_charge_skew([0.0, 10e-12, 20e-12], [0.1e-15, 0.2e-15, 0.3e-15])


def test_zero_charge_skew_just_short_of_the_zero_is_extended():
    # 5 uA of slope: 2.8 fC at 0 and 0.02 fC at -556 ps put the zero at -560 ps, in either order.
    skews, charges = [0.0, -556e-12], [2.8e-15, 0.02e-15]
    assert pump.zero_charge_skew(skews, charges) == pytest.approx(-560e-12, abs=0.1e-12)
    assert pump.zero_charge_skew(skews[::-1], charges[::-1]) == pytest.approx(-560e-12, abs=0.1e-12)


def test_zero_charge_skew_with_reversed_pump_fails():
    with pytest.raises(measure.MeasurementError):
        pump.zero_charge_skew([0.0, 20e-12], [0.1e-15, -0.1e-15])


def test_zero_charge_skew_with_an_implausible_slope_fails():
    # 100 fC over 2 ps is a slope of 50 mA, far above any branch current.
    with pytest.raises(measure.MeasurementError):
        pump.zero_charge_skew([0.0, 2e-12], [-33e-15, 67e-15])


def test_zero_charge_skew_at_the_search_limit_fails():
    with pytest.raises(measure.MeasurementError):
        pump.zero_charge_skew([0.0, 2e-9, 2e-9], [-33e-15, 0.0, 0.0])


@pytest.mark.parametrize("skews, charges", [([0.0], [0.1e-15]), ([0.0, 1e-12], [0.1e-15]),
                                            ([0.0, math.nan], [0.1e-15, -0.1e-15]),
                                            ([0.0, 1e-12], [0.1e-15, math.inf])])
def test_zero_charge_skew_garbled_input_fails(skews, charges):
    with pytest.raises(measure.MeasurementError):
        pump.zero_charge_skew(skews, charges)


# RIPPLE

def ripple_wave(amplitude, frequency=25e6, phase=0.7, drift=2e3, points=3001):
    # Uneven steps, an offset, a drift and a second harmonic, as a vctrl record has.
    time = np.sort(np.concatenate([np.linspace(0, 170e-9, points), np.linspace(49e-9, 52e-9, 200)]))
    wave = (0.8 + amplitude * np.sin(2 * math.pi * frequency * time + phase) + drift * time
            + 0.5 * amplitude * np.sin(4 * math.pi * frequency * time))
    return time, wave


def test_ripple_amplitude_known_sine():
    time, wave = ripple_wave(200e-6)
    amplitude = pump.ripple_amplitude(time, wave, 25e6, 30e-9, 150e-9)
    assert amplitude == pytest.approx(200e-6, rel=0.01)


def test_ripple_amplitude_scales_with_the_ripple():
    small = pump.ripple_amplitude(*ripple_wave(100e-6), 25e6, 30e-9, 150e-9)
    large = pump.ripple_amplitude(*ripple_wave(200e-6), 25e6, 30e-9, 150e-9)
    assert large / small == pytest.approx(2, rel=0.01)


def test_ripple_needs_whole_periods():
    with pytest.raises(measure.MeasurementError):
        pump.ripple_amplitude(*ripple_wave(100e-6), 25e6, 30e-9, 140e-9)


def test_ripple_window_outside_the_record_fails():
    with pytest.raises(measure.MeasurementError):
        pump.ripple_amplitude(*ripple_wave(100e-6), 25e6, 130e-9, 210e-9)


def test_ripple_with_a_bad_value_fails():
    time, wave = ripple_wave(100e-6)
    wave[500] = math.nan
    with pytest.raises(measure.MeasurementError):
        pump.ripple_amplitude(time, wave, 25e6, 30e-9, 150e-9)


def test_garbled_ripple_file_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("1e-9 0.8\n2e-9 garbled\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, 2)


# SPUR

def test_spur_known_value():
    # 400 MHz/V times 125 uV is 50 kHz of peak deviation; at 25 MHz the index is 2e-3, a sideband 1e-3.
    assert pump.spur_dbc(400e6, 125e-6, 25e6) == pytest.approx(-60.0, abs=1e-9)


def test_spur_doubles_by_six_db():
    low = pump.spur_dbc(400e6, 125e-6, 25e6)
    assert pump.spur_dbc(400e6, 250e-6, 25e6) - low == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert pump.spur_dbc(800e6, 125e-6, 25e6) - low == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude", [(400e6, 0.0), (-400e6, 125e-6), (math.nan, 125e-6),
                                             (400e6, math.inf)])
def test_spur_bad_input_fails(kvco, amplitude):
    with pytest.raises(measure.MeasurementError):
        pump.spur_dbc(kvco, amplitude, 25e6)


# SETTLED VCTRL AND GAIN

def test_settled_point_on_a_known_line():
    line = lambda v: 800e6 + 350e6 * (v - 0.7)
    vctrl, gain = pump.settled_point((0.69, line(0.69)), (0.73, line(0.73)), 800e6)
    assert vctrl == pytest.approx(0.7, abs=1e-9) and gain == pytest.approx(350e6, rel=1e-9)


def test_settled_point_with_falling_frequency_fails():
    with pytest.raises(measure.MeasurementError):
        pump.settled_point((0.68, 810e6), (0.72, 790e6), 800e6)


def test_settled_point_far_outside_fails():
    with pytest.raises(measure.MeasurementError):
        pump.settled_point((0.68, 700e6), (0.72, 710e6), 800e6)


# MISMATCH SAMPLE

NOMINAL_HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.temp 27\n"
SAMPLE_HEADER = "* tt sample 2\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 27\n"


def test_nominal_header_is_no_sample():
    assert pump.mismatch_sample(NOMINAL_HEADER, "") is False
    assert pump.mismatch_sample(NOMINAL_HEADER, "0") is False


def test_mismatch_header_with_a_seed_is_a_sample():
    assert pump.mismatch_sample(SAMPLE_HEADER, "2") is True


def test_process_switch_alone_is_no_sample():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n"
    assert pump.mismatch_sample(header, "") is False


def test_mismatch_header_without_a_seed_fails():
    with pytest.raises(measure.MeasurementError):
        pump.mismatch_sample(SAMPLE_HEADER, " ")


@pytest.mark.parametrize("header", ["* tt\n.temp 27\n", NOMINAL_HEADER + SAMPLE_HEADER,
                                    "* tt\n.param MC_MM_SWITCH=yes\n"])
def test_header_without_a_single_switch_fails(header):
    with pytest.raises(measure.MeasurementError):
        pump.mismatch_sample(header, "1")


# TRIM SEARCH ALONE

def trim_log(code=21, missing=0):
    figures = {"park_level": 0.828, "trim_code": code, "missing_measures": missing}
    for k, (trial, up) in enumerate([(16, 1), (24, 0), (20, 1), (22, 0), (21, 1)]):
        figures.update({f"trim_trial_{k}": trial, f"trim_up_above_{k}": up, f"trim_trial_mv_{k}": 0.1})
    return figures


def test_trim_search_leaves_out_the_skew_search(monkeypatch, tmp_path):
    calls = []

    def run_deck(name, deck, corner, parameters, names, minutes):
        calls.append((parameters, names))
        return trim_log(), tmp_path

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    assert pump.trim_search(None, 0.8) == 21
    parameters, names = calls[0]
    assert parameters["skew_search"] == 0
    assert not any(name.startswith(("skew_", "charge_")) for name in names)


def test_trim_search_with_a_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *arguments, **options: (trim_log(missing=1), tmp_path))
    with pytest.raises(measure.MeasurementError):
        pump.trim_search(None, 0.8)


def test_charge_deck_takes_every_parameter_the_script_sets():
    text = (spice.ROOT / "benches" / "pump_charge.sp").read_text()
    text = spice.set_parameters(text, {"vctrl_settled": 0.8, "trim_cycles": pump.TRIM_CYCLES, "skew_search": 0})
    assert ".param skew_search = 0" in text
