import math
import re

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


def test_trim_search_leaves_out_the_skew_search_and_vctrl(monkeypatch, tmp_path):
    calls = []

    def run_deck(name, deck, corner, parameters, names, minutes):
        calls.append((parameters, names))
        return trim_log(), tmp_path

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    assert pump.trim_search(None) == 21
    parameters, names = calls[0]
    assert parameters == {"trim_cycles": pump.TRIM_CYCLES, "skew_search": 0}
    assert not any(name.startswith(("skew_", "charge_")) for name in names)


def test_trim_search_with_a_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *arguments, **options: (trim_log(missing=1), tmp_path))
    with pytest.raises(measure.MeasurementError):
        pump.trim_search(None)


def charge_log(missing=0):
    figures = {"missing_measures": missing}
    for k, (skew, charge) in enumerate([(0, 0.0332e-15), (-20e-12, -0.2262e-15), (-2.56e-12, 0.0102e-15)]):
        figures.update({f"skew_{k}": skew, f"charge_{k}": charge})
    return figures


def test_charge_runs_at_the_given_code_without_the_trim_search(monkeypatch, tmp_path):
    calls = []

    def run_deck(name, deck, corner, parameters, names, minutes):
        calls.append(parameters)
        return charge_log(), tmp_path

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    skew, amplitude = pump.charge(None, 0.852, 21, ripple=False)
    assert calls == [{"vctrl_settled": 0.852, "trim_search": 0, "trim_code": 21, "skew_search": 1}]
    # tt: +0.0102 fC at -2.56 ps and -0.2262 fC at -20 ps put the zero at -3.31 ps
    assert skew * 1e12 == pytest.approx(-3.31, abs=0.01)
    assert amplitude is None


def test_charge_with_a_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run_deck", lambda *arguments, **options: (charge_log(missing=1), tmp_path))
    with pytest.raises(measure.MeasurementError):
        pump.charge(None, 0.852, 21, ripple=False)


def test_charge_deck_takes_every_parameter_the_script_sets():
    text = (spice.ROOT / "benches" / "pump_charge.sp").read_text()
    text = spice.set_parameters(text, {"vctrl_settled": 0.8, "trim_cycles": pump.TRIM_CYCLES, "skew_search": 0,
                                       "trim_search": 0, "trim_code": 21})
    assert ".param skew_search = 0" in text
    assert ".param trim_search = 0" in text


# BAND CHOICE

# The tt search at the park level: band 2 runs 4.8 % above the target and band 3 1.3 % below it.
TT_TRIALS = [(16, 0.0), (8, 561.78e6), (4, 723.27e6), (2, 838.26e6), (3, 789.58e6)]


def test_band_choice_takes_the_nearer_neighbour_below_the_target():
    assert pump.chosen_band(TT_TRIALS, 800e6) == (2, 3)


def test_band_choice_keeps_the_found_band_when_it_is_nearer():
    trials = [(16, 0.0), (8, 561.78e6), (4, 723.27e6), (2, 812.0e6), (3, 760.0e6)]
    assert pump.chosen_band(trials, 800e6) == (2, 2)


def test_band_choice_from_band_zero_measured_after_the_steps():
    # No step keeps a bit, so band 0 is measured after the five steps and set against band 1.
    trials = [(16, 0.0), (8, 500e6), (4, 600e6), (2, 700e6), (1, 760e6), (0, 805e6)]
    assert pump.chosen_band(trials, 800e6) == (0, 0)
    trials[-1] = (0, 850e6)
    assert pump.chosen_band(trials, 800e6) == (0, 1)
    # Band 0 short of the target has no neighbour across it.
    trials[-1] = (0, 790e6)
    assert pump.chosen_band(trials, 800e6) == (0, 0)


def test_band_choice_in_ratio_not_in_hertz():
    # 40 MHz above and 39 MHz below: nearer below in hertz, nearer above in ratio.
    trials = [(16, 0.0), (8, 600e6), (4, 700e6), (2, 840e6), (3, 761e6)]
    assert pump.chosen_band(trials, 800e6) == (2, 2)


def test_band_choice_with_a_neighbour_that_did_not_run_fails():
    trials = TT_TRIALS[:4] + [(3, 0.0)]
    with pytest.raises(measure.MeasurementError):
        pump.chosen_band(trials, 800e6)


def test_band_choice_off_the_binary_search_fails():
    trials = [(16, 0.0), (8, 561.78e6), (2, 838.26e6), (4, 723.27e6), (3, 789.58e6)]
    with pytest.raises(measure.MeasurementError):
        pump.chosen_band(trials, 800e6)


def oscillator_log(trials, found, band):
    lines = ["park_level = 0.8203", "missing_measures = 0", f"band_found = {found}", f"band = {band}"]
    lines += [f"band_trial = {code} {frequency}" for code, frequency in trials]
    # Gain points 20 mV either side of 0.852 V at 328 MHz/V
    for k, vctrl in enumerate([0.7203, 0.9203, 0.85, 0.852, 0.832, 0.872]):
        lines += [f"vctrl_{k} = {vctrl}", f"frequency_{k} = {800e6 + 328e6 * (vctrl - 0.852)}"]
    return "\n".join(lines) + "\n"


def fake_oscillator_deck(monkeypatch, tmp_path, text):
    def run_deck(name, deck, corner, parameters, names, minutes):
        (tmp_path / "run.log").write_text(text)
        return measure.read_figures(text, names), tmp_path

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)


def test_oscillator_at_the_nearest_band(monkeypatch, tmp_path, capsys):
    fake_oscillator_deck(monkeypatch, tmp_path, oscillator_log(TT_TRIALS, 2, 3))
    vctrl, gain = pump.oscillator(None)
    assert vctrl == pytest.approx(0.852, abs=1e-6) and gain == pytest.approx(328e6, rel=1e-6)
    assert "band = 3\n" in capsys.readouterr().out


@pytest.mark.parametrize("found, band", [(2, 2), (3, 3), (3, 2)])
def test_oscillator_deck_choice_off_its_trials_fails(monkeypatch, tmp_path, found, band):
    fake_oscillator_deck(monkeypatch, tmp_path, oscillator_log(TT_TRIALS, found, band))
    with pytest.raises(measure.MeasurementError):
        pump.oscillator(None)


def test_oscillator_with_a_garbled_trial_fails(monkeypatch, tmp_path):
    text = oscillator_log(TT_TRIALS, 2, 3).replace("band_trial = 3 789580000.0", "band_trial = 3 garbled")
    fake_oscillator_deck(monkeypatch, tmp_path, text)
    with pytest.raises(measure.MeasurementError):
        pump.oscillator(None)


def test_oscillator_without_trials_fails(monkeypatch, tmp_path):
    text = "".join(line + "\n" for line in oscillator_log(TT_TRIALS, 2, 3).splitlines()
                   if not line.startswith("band_trial"))
    fake_oscillator_deck(monkeypatch, tmp_path, text)
    with pytest.raises(measure.MeasurementError):
        pump.oscillator(None)


# NEXT STAGES

@pytest.mark.parametrize("deck", ["pump_oscillator.sp", "pump_charge.sp"])
def test_pump_decks_load_the_bias_outputs_with_their_next_stages(deck):
    text = (spice.ROOT / "benches" / deck).read_text()
    assert not re.search(r"^R\S*\s+(vdd\s+(bias_\w+|i_vi)|(bias_\w+|i_vi)\s+vdd)\s", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^Xvi\s+vctrl\s+i_vi\s+enable\s+bias_vi\s+vdd\s+0\s+vi_converter\s*$", text, re.MULTILINE)
