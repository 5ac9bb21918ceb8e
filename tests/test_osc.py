import math

import numpy as np
import pytest

from benches.sscg import osc, path, spice
from benches.sscg.measure import MeasurementError


def bands(low_ends, span=1.35):
    low_ends = np.asarray(low_ends, dtype=float)
    return np.column_stack([low_ends, low_ends * span])


# TUNING TABLE AND COVERAGE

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


def tuning_trials(frequencies, top=1.2e9):
    trials = []
    for column in (0, 1):
        for band, row in enumerate(frequencies):
            trials.append({"band": band, "column": column, "frequency": row[column]})
    trials.append({"band": 0, "column": 2, "frequency": top})
    return trials


def test_table_from_trials_in_any_order():
    rows = [[800e6, 1.05e9], [740e6, 1.0e9], [700e6, 0.93e9]]
    trials = tuning_trials(rows)
    table, top = osc.table_from_trials(trials[::-1], 0, 2, 3)
    assert np.allclose(table, rows) and top == 1.2e9


def test_table_with_a_repeated_or_missing_trial_fails():
    rows = [[800e6, 1.05e9], [740e6, 1.0e9]]
    trials = tuning_trials(rows)
    with pytest.raises(MeasurementError):
        osc.table_from_trials(trials + [trials[0]], 0, 1, 3)
    with pytest.raises(MeasurementError):
        osc.table_from_trials(trials[1:], 0, 1, 3)
    with pytest.raises(MeasurementError):
        osc.table_from_trials(trials[:-1], 0, 1, 3)


# DIVIDER

def test_division_counted_from_edges():
    clocks = np.arange(200) * 1.25e-9
    assert osc.correct_division(clocks, clocks[5::32], 32)
    assert not osc.correct_division(clocks, clocks[5::31], 32)
    assert not osc.correct_division(clocks, clocks[5:40:32], 32)


def test_a_skipped_feedback_edge_is_wrong_division():
    clocks = np.arange(300) * 1.25e-9
    feedback = np.delete(clocks[5::32], 2)
    assert not osc.correct_division(clocks, feedback, 32)


def test_highest_correct_stops_at_the_first_failure_in_either_order():
    results = [(1.3e9, True), (1.6e9, False), (2.0e9, True), (1.1e9, True)]
    assert osc.highest_correct(results) == (1.3e9, 1.6e9)
    assert osc.highest_correct(results[::-1]) == (1.3e9, 1.6e9)
    assert osc.highest_correct([(1.1e9, True), (2.0e9, True)]) == (2.0e9, None)


def test_highest_correct_fails_when_the_lowest_fails():
    with pytest.raises(MeasurementError):
        osc.highest_correct([(1.1e9, False), (1.3e9, True)])


# HELD BAND

def test_held_margin_known_answer():
    # Band held at 380 to 430 MHz against 400 MHz +-0.5%: 402 MHz lies 6.97% under 430, 398 MHz 4.52% over 380.
    assert osc.held_margin((380e6, 430e6), 400e6) == pytest.approx(100 * (1 - 380 / 398), rel=1e-9)
    assert osc.held_margin((410e6, 430e6), 400e6) < 0


def test_worst_held_in_both_orders():
    rows = [{"margin": 3.2}, {"margin": -1.5}, {"margin": 7.0}]
    assert osc.worst_held(rows) == -1.5
    assert osc.worst_held(rows[::-1]) == -1.5
    with pytest.raises(MeasurementError):
        osc.worst_held([])


# DECK OUTPUT

def test_records_parse_keys_values_and_file():
    text = "noise\ntrial 3 phase 0 target 4E+08 band 15 vctrl 0.820318 frequency 4.4205E+08 file search_3.txt\n"
    (trial,) = path.records(text, "trial")
    assert trial == {"index": 3, "phase": 0, "target": 4e8, "band": 15, "vctrl": 0.820318,
                     "frequency": 4.4205e8, "file": "search_3.txt"}


def test_garbled_records_fail():
    with pytest.raises(MeasurementError):
        path.records("trial 3 band 15 vctrl\n", "trial")
    with pytest.raises(MeasurementError):
        path.records("trial 3 band 15 frequency nan\n", "trial")
    with pytest.raises(MeasurementError):
        path.records("trial 3 band 15 frequency  file a.txt\n", "trial")


def write_clock(folder, name, frequency, stop, vdd=1.8, start=1.3e-9, step=5e-12, edge=50e-12):
    """A clock whose rising edges cross vdd/2 at start + k/frequency, with straight 50 ps edges."""
    time = np.arange(0, stop, step)
    phase = (time - start) * frequency % 1 / frequency
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((phase - 0.5 / frequency + edge / 2) / edge, 0, 1)
    late = np.clip((phase - 1 / frequency + edge / 2) / edge, 0, 1)
    voltage = vdd * (rising - falling + late)
    voltage[time < start - edge] = 0.0
    np.savetxt(folder / name, np.column_stack([time, voltage]))


def test_clock_frequency_known_answer(tmp_path):
    write_clock(tmp_path, "clk.txt", 625e6, 25e-9)
    assert path.clock_frequency(tmp_path / "clk.txt", 1.8) == pytest.approx(625e6, rel=2e-3)


def test_clock_frequency_with_too_few_edges_fails(tmp_path):
    write_clock(tmp_path, "clk.txt", 300e6, 12e-9)
    with pytest.raises(MeasurementError):
        path.clock_frequency(tmp_path / "clk.txt", 1.8)
    with pytest.raises(MeasurementError):
        path.clock_frequency(tmp_path / "missing.txt", 1.8)


def test_clock_frequency_over_the_deck_span(tmp_path):
    write_clock(tmp_path, "clk.txt", 625e6, 25e-9, start=1.3e-9)
    # Edges at 1.3 + 1.6 k ns; the deck counted from 4.5 to 20.5 ns, ten periods.
    assert path.clock_frequency(tmp_path / "clk.txt", 1.8, span=(4.5e-9, 20.5e-9)) == pytest.approx(625e6, rel=1e-3)
    with pytest.raises(MeasurementError):
        path.clock_frequency(tmp_path / "clk.txt", 1.8, span=(4.6e-9, 20.5e-9))
    with pytest.raises(MeasurementError):
        path.clock_frequency(tmp_path / "clk.txt", 1.8, span=(20.5e-9, 4.5e-9))


def test_deck_count_must_agree_with_the_waveform(tmp_path):
    write_clock(tmp_path, "clk.txt", 625e6, 25e-9, start=1.3e-9)
    measured = path.clock_frequency(tmp_path / "clk.txt", 1.8, span=(4.5e-9, 20.5e-9))
    trial = {"index": 0, "frequency": measured, "file": "clk.txt", "first": 4.5e-9, "last": 20.5e-9}
    assert path.checked_frequencies([dict(trial)], tmp_path, 1.8)[0]["frequency"] == pytest.approx(measured)
    with pytest.raises(MeasurementError):
        path.checked_frequencies([dict(trial, frequency=measured / 2)], tmp_path, 1.8)
    with pytest.raises(MeasurementError):
        path.checked_frequencies([dict(trial, frequency=measured * 1.001)], tmp_path, 1.8)
    with pytest.raises(MeasurementError):
        path.checked_frequencies([{"index": 0, "frequency": measured, "file": "clk.txt"}], tmp_path, 1.8)


# BAND SEARCH

def ladder(fastest=1.0e9, step=0.93):
    """Band 0 fastest, each band 7% slower than the one before."""
    return {band: fastest * step ** band for band in range(32)}


def test_search_picks_the_band_nearest_the_target():
    frequencies = ladder()
    for target in (420e6, 600e6, 800e6, 930e6):
        found = path.search_band(frequencies.get, target)
        nearest = min(frequencies, key=lambda band: abs(math.log(frequencies[band] / target)))
        assert found == nearest


def test_search_compares_with_the_faster_neighbour_both_ways():
    # 600 MHz between bands 7 (601.7) and 8 (559.6): the faster one is nearer.
    frequencies = ladder()
    assert path.search_band(frequencies.get, 600e6) == 7
    # Just above band 8: band 8 is nearer than its faster neighbour.
    assert path.search_band(frequencies.get, 565e6) == 8


def test_search_at_the_ends_of_the_range():
    frequencies = ladder()
    assert path.search_band(frequencies.get, 2e9) == 0
    assert path.search_band(frequencies.get, 50e6) == 31


def test_search_runs_five_binary_steps_then_the_neighbour():
    frequencies = ladder()
    asked = []
    path.search_band(lambda band: asked.append(band) or frequencies[band], 600e6)
    assert asked == [15, 7, 11, 9, 8, 8, 7]


def test_replay_needs_every_band_the_search_asks_for():
    frequencies = ladder()
    trials = [{"phase": 0, "band": band, "frequency": frequencies[band]} for band in (15, 7, 11, 9, 8)]
    trials.append({"phase": 2, "band": 7, "frequency": frequencies[7]})
    assert path.replay_search(trials, 600e6) == 7
    with pytest.raises(MeasurementError):
        path.replay_search([trial for trial in trials if trial["band"] != 11], 600e6)


def search_trial(index, phase, band, vctrl=0.82, file=None):
    return {"index": index, "phase": phase, "band": band, "vctrl": vctrl, "file": file or f"search_{index}.txt"}


def test_a_trial_may_reuse_an_earlier_run_of_its_band_at_the_park_level():
    trials = [search_trial(0, 0, 15), search_trial(1, 0, 7), search_trial(2, 2, 7, file="search_1.txt"),
              search_trial(3, 0, 15, file="search_0.txt")]
    assert path.checked_reuse(trials) is trials


def test_reuse_of_another_band_level_phase_or_later_run_fails():
    for wrong in (search_trial(2, 2, 8, file="search_1.txt"), search_trial(2, 3, 7, 0.5, file="search_1.txt"),
                  search_trial(2, 2, 7, 0.5, file="search_1.txt")):
        with pytest.raises(MeasurementError):
            path.checked_reuse([search_trial(0, 0, 15), search_trial(1, 0, 7), wrong])
    with pytest.raises(MeasurementError):
        path.checked_reuse([search_trial(0, 0, 7, file="search_1.txt"), search_trial(1, 0, 7)])


def test_a_trial_naming_a_run_that_never_happened_fails():
    with pytest.raises(MeasurementError):
        path.checked_reuse([search_trial(0, 0, 15), search_trial(1, 0, 7, file="search_5.txt")])
    with pytest.raises(MeasurementError):
        path.checked_reuse([search_trial(0, 0, 15, file=None) | {"file": "tune_0_0.txt"}])


def test_secant_result_takes_the_trial_nearest_the_target():
    trials = [{"phase": 0, "vctrl": 0.82, "frequency": 600.1e6},
              {"phase": 3, "vctrl": 0.5, "frequency": 520e6}, {"phase": 4, "vctrl": 1.2, "frequency": 690e6},
              {"phase": 5, "vctrl": 0.79, "frequency": 598.7e6}, {"phase": 5, "vctrl": 0.80, "frequency": 600.4e6}]
    assert path.secant_result(trials, 600e6) == (0.80, 600.4e6)
    assert path.secant_result(trials[::-1], 600e6) == (0.80, 600.4e6)
    with pytest.raises(MeasurementError):
        path.secant_result(trials[:1], 600e6)


# NEXT STAGES

PATH_DECKS = ("osc_spread.sp", "osc_tuning.sp", "osc_search.sp", "osc_divider_load.sp", "jitter_isf.sp")


def netlist_lines(text):
    """The deck's element lines with continuations joined, as lists of words."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        elif line.strip() and not line.startswith(("*", ".")):
            lines.append(line.split(";")[0].split())
    return lines


def bias_outputs_loaded_by_resistors(text):
    return [words[0] for words in netlist_lines(text)
            if words[0][:1].lower() == "r" and {"i_vi", "bias_vi", "bias_pump"} & set(words[1:3])]


@pytest.mark.parametrize("deck", PATH_DECKS)
def test_path_decks_load_the_bias_outputs_with_their_next_stages(deck):
    text = (spice.ROOT / "benches" / deck).read_text()
    assert bias_outputs_loaded_by_resistors(text) == []
    references = [words for words in netlist_lines(text) if words[0].lower() == "xpump_reference"]
    assert references == [["Xpump_reference", "bias_pump", "enable", "vdd", "0", "pump_reference"]]


def test_first_cut_path_deck_loads_bias_pump_with_the_pump_reference():
    text = path.oscillator_deck(3, 0.85)
    assert bias_outputs_loaded_by_resistors(text) == []
    assert "Xpump_reference bias_pump enable vdd 0 pump_reference" in text.splitlines()


def test_a_resistor_on_a_bias_output_is_found():
    deck = "Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias\nRpump_load vdd\n+ bias_pump 50k\n"
    assert bias_outputs_loaded_by_resistors(deck) == ["Rpump_load"]
    assert bias_outputs_loaded_by_resistors("Rvi_load i_vi vdd 20k ; summer stand-in\n") == ["Rvi_load"]
    assert bias_outputs_loaded_by_resistors("Rrun_source run_source run_r 100\n") == []
