import pytest

from benches.sscg import osc, spice, spread
from benches.sscg.measure import MeasurementError


def period_run(code, upper_limit, lower_limit):
    """A period run at code whose upper peak lies beyond past upper_limit and lower peak past lower_limit."""
    upper, lower = int(code > upper_limit), int(code > lower_limit)
    return {"code": code, "beyond_upper": upper, "beyond_lower": lower,
            "upper_difference": 0.01 if upper else -0.01, "lower_difference": 0.01 if lower else -0.01,
            "upper_level": 1.15 + code * 2e-3, "lower_level": 1.15 - code * 2e-3, "centre_level": 1.15,
            "cleared": 1}


def depth_trials(upper_limit, lower_limit):
    """The deck's runs: a search on each check, sharing runs while the candidates agree, upper first."""
    trials, upper, lower = [], 0, 0
    for bit in reversed(range(6)):
        candidates = (upper + (1 << bit), lower + (1 << bit))
        for code in dict.fromkeys(candidates):
            trials.append(period_run(code, upper_limit, lower_limit))
        if candidates[0] <= upper_limit:
            upper = candidates[0]
        if candidates[1] <= lower_limit:
            lower = candidates[1]
    return trials


# DEPTH SEARCH

def test_depth_replay_known_answer():
    # Upper: 32 in, 48, 40, 36, 34 beyond, 33 in. Lower: 32 beyond, then 16, 24, 28 in, 30 beyond, 29 in.
    trials = depth_trials(33.4, 29.6)
    assert [trial["code"] for trial in trials] == [32, 48, 16, 40, 24, 36, 28, 34, 30, 33, 29]
    assert osc.replay_depth(trials) == (31, 33, 29)


def test_depth_replay_with_the_lower_search_deeper():
    trials = depth_trials(26.2, 35.9)
    assert osc.replay_depth(trials) == (30, 26, 35)
    assert [trial["code"] for trial in trials][:3] == [32, 16, 48]


def test_depth_replay_shares_every_run_when_both_checks_agree():
    trials = depth_trials(27.5, 27.5)
    assert [trial["code"] for trial in trials] == [32, 16, 24, 28, 26, 27]
    assert osc.replay_depth(trials) == (27, 27, 27)


def test_depth_ignores_a_shift_of_both_thresholds_the_same_way():
    # An offset that moves both thresholds the same way leaves the code, one that moves both outward does not.
    for shift in range(-4, 5):
        assert osc.replay_depth(depth_trials(31.5 + shift, 31.5 - shift))[0] == 31
    assert osc.replay_depth(depth_trials(33.5, 33.5))[0] == 33


def test_depth_replay_of_a_broken_sequence_fails():
    trials = depth_trials(33.4, 29.6)
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials[:-1])
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials + [period_run(31, 33.4, 29.6)])
    swapped = depth_trials(33.4, 29.6)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(MeasurementError):
        osc.replay_depth(swapped)
    trials[3]["code"] += 1
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)
    trials = depth_trials(33.4, 29.6)
    trials[0]["beyond_upper"] = 0.5
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)
    trials = depth_trials(33.4, 29.6)
    del trials[5]["beyond_lower"]
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)
    trials = depth_trials(33.4, 29.6)
    trials[2]["beyond_lower"] = 1 - trials[2]["beyond_lower"]
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)


def test_depth_replay_needs_every_run_to_start_cleared():
    trials = depth_trials(27.5, 27.5)
    trials[4]["cleared"] = 0
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)
    del trials[4]["cleared"]
    with pytest.raises(MeasurementError):
        osc.replay_depth(trials)


def test_wrong_decisions_outside_the_offset_limit_only():
    trials = [{"code": 32, "upper_difference": -1.2e-3, "beyond_upper": 1, "lower_difference": 1e-3,
               "beyond_lower": 0},
              {"code": 28, "upper_difference": -8.4e-3, "beyond_upper": 0, "lower_difference": -6.1e-3,
               "beyond_lower": 1}]
    assert osc.wrong_decisions(trials) == [(28, "lower", -6.1e-3, 1)]


def test_wrong_decisions_catch_a_swapped_sign_on_either_side():
    right = {"code": 40, "upper_difference": 0.02, "beyond_upper": 1, "lower_difference": -0.02,
             "beyond_lower": 0}
    assert osc.wrong_decisions([right]) == []
    swapped = dict(right, upper_difference=-0.02, lower_difference=0.02)
    assert [(side, decided) for _, side, _, decided in osc.wrong_decisions([swapped])] == [("upper", 1),
                                                                                          ("lower", 0)]


def decided(upper_difference, lower_difference, offset):
    return {"upper_difference": upper_difference, "lower_difference": lower_difference,
            "beyond_upper": int(upper_difference > offset), "beyond_lower": int(lower_difference > -offset)}


def test_offset_bracket_of_a_comparator_that_moves_both_thresholds_up():
    trials = [decided(u * 1e-3, l * 1e-3, 2.5e-3) for u, l in [(-4, -6), (3, -1), (1, -4), (2, -3.5), (5, 2)]]
    low, high = osc.offset_bracket(trials)
    assert (low, high) == pytest.approx((2e-3, 3e-3))
    assert osc.offset_bracket(trials[::-1]) == (low, high)


def test_offset_bracket_keeps_the_sign():
    trials = [decided(u * 1e-3, l * 1e-3, -2.5e-3) for u, l in [(-4, -6), (-2, 3), (-3, 1), (1, 2), (-5, 2)]]
    assert osc.offset_bracket(trials) == pytest.approx((-3e-3, -2e-3))


def test_offset_bracket_is_empty_for_an_offset_that_moves_both_outward():
    # Both peaks 1 mV past their thresholds and both read inside: an outward offset, which no same-way one explains.
    trials = [{"upper_difference": 1e-3, "lower_difference": 1e-3, "beyond_upper": 0, "beyond_lower": 0}]
    low, high = osc.offset_bracket(trials)
    assert low == pytest.approx(1e-3) and high == pytest.approx(-1e-3)


def test_extremes_at_the_converged_code():
    trials = depth_trials(27.5, 27.5)
    upper, lower, centre = osc.extremes_at(trials, 27)
    assert (upper, lower, centre) == pytest.approx((1.15 + 0.054, 1.15 - 0.054, 1.15))
    with pytest.raises(MeasurementError):
        osc.extremes_at(trials, 29)
    trials[-1]["lower_level"] = 1.16
    with pytest.raises(MeasurementError):
        osc.extremes_at(trials, 27)


# BALANCE SEARCH

def balance_run(balance, drift_up_to, code=33):
    """A balance trial at depth code whose last upper peak is beyond while balance is drift_up_to or less."""
    upper = int(balance <= drift_up_to)
    return {"code": code, "balance": balance, "beyond_upper": upper, "beyond_lower": 1 - upper,
            "upper_difference": 0.01 if upper else -0.01, "lower_difference": -0.01 if upper else 0.01,
            "upper_level": 1.2 - balance * 1e-3, "lower_level": 1.1 - balance * 1e-3, "centre_level": 1.15,
            "cleared": 1}


def balance_trials(drift_up_to, code=33):
    """The deck's trials: four bits from 8, each kept when the last upper peak is beyond."""
    trials, kept = [], 0
    for bit in reversed(range(4)):
        candidate = kept | (1 << bit)
        trials.append(balance_run(candidate, drift_up_to, code))
        if candidate <= drift_up_to:
            kept = candidate
    return trials


def final_run(code=31, balance=10, upper_level=1.21, lower_level=1.09):
    return {"code": code, "balance": balance, "beyond_upper": 0, "beyond_lower": 0, "upper_difference": -0.001,
            "lower_difference": -0.001, "upper_level": upper_level, "lower_level": lower_level,
            "centre_level": 1.15, "cleared": 1}


def test_balance_replay_of_a_drift_up():
    # 8 beyond, 12 inside, 10 inside, 9 beyond: 9 kept, balance 10.
    trials = balance_trials(9)
    assert [trial["balance"] for trial in trials] == [8, 12, 10, 9]
    assert osc.replay_balance(trials, 33, 29) == 10
    assert osc.replay_balance(balance_trials(13), 33, 29) == 14


def test_balance_replay_of_a_drift_down():
    # 8 inside, 4 beyond, 6 inside, 5 beyond: 5 kept, balance 6.
    trials = balance_trials(5)
    assert [trial["balance"] for trial in trials] == [8, 4, 6, 5]
    assert osc.replay_balance(trials, 33, 29) == 6
    assert osc.replay_balance(balance_trials(2), 33, 29) == 3


def test_balance_judges_the_upper_peak_only():
    # The lower decision of a balance trial is not the logic's; flipping it leaves the answer.
    trials = balance_trials(9)
    for trial in trials:
        trial["beyond_lower"] = 1 - trial["beyond_lower"]
    assert osc.replay_balance(trials, 33, 29) == 10
    flipped = balance_trials(9)
    flipped[1]["beyond_upper"] = 1
    with pytest.raises(MeasurementError):
        osc.replay_balance(flipped, 33, 29)


def test_balance_search_that_keeps_either_end_fails():
    trials = balance_trials(-1)
    assert [trial["balance"] for trial in trials] == [8, 4, 2, 1]
    with pytest.raises(MeasurementError):
        osc.replay_balance(trials, 33, 29)
    trials = balance_trials(15)
    assert [trial["balance"] for trial in trials] == [8, 12, 14, 15]
    with pytest.raises(MeasurementError):
        osc.replay_balance(trials, 33, 29)
    assert osc.replay_balance(balance_trials(14), 33, 29) == 15


def test_balance_after_a_failed_depth_search_fails():
    for upper, lower in ((0, 29), (63, 29), (33, 0), (33, 63)):
        with pytest.raises(MeasurementError):
            osc.replay_balance(balance_trials(9, code=upper), upper, lower)


def test_balance_runs_at_the_upper_code():
    with pytest.raises(MeasurementError):
        osc.replay_balance(balance_trials(9, code=31), 33, 29)


def _swapped(trials):
    trials[1]["balance"] = 12


def _garbled_upper(trials):
    trials[2]["beyond_upper"] = 0.5


def _missing_upper(trials):
    del trials[0]["beyond_upper"]


def _garbled_lower(trials):
    trials[3]["beyond_lower"] = 2


def _uncleared(trials):
    del trials[3]["cleared"]


@pytest.mark.parametrize("broken", [lambda trials: trials.pop(), lambda trials: trials.append(balance_run(6, 5)),
                                    _swapped, _garbled_upper, _missing_upper, _garbled_lower, _uncleared])
def test_balance_replay_of_a_broken_sequence_fails(broken):
    trials = balance_trials(5)
    broken(trials)
    with pytest.raises(MeasurementError):
        osc.replay_balance(trials, 33, 29)


def test_extremes_from_the_run_at_the_mean_and_the_found_balance():
    upper, lower, centre = osc.final_extremes([final_run()], 31, 10)
    assert (upper, lower, centre) == pytest.approx((1.21, 1.09, 1.15))


def test_the_run_at_the_found_codes_is_required():
    with pytest.raises(MeasurementError):
        osc.final_extremes([], 31, 10)
    with pytest.raises(MeasurementError):
        osc.final_extremes([final_run(), final_run()], 31, 10)
    with pytest.raises(MeasurementError):
        osc.final_extremes([final_run(code=33)], 31, 10)
    with pytest.raises(MeasurementError):
        osc.final_extremes([final_run(balance=9)], 31, 10)
    with pytest.raises(MeasurementError):
        osc.final_extremes([final_run(upper_level=1.14)], 31, 10)
    garbled = final_run()
    del garbled["beyond_upper"]
    with pytest.raises(MeasurementError):
        osc.final_extremes([garbled], 31, 10)


# SPREAD

def held_pair(f_high=803.52e6, f_low=796.48e6, copy_high=12.0352e-6, copy_low=11.9648e-6):
    return [{"side": 0, "forced": 1.21, "frequency": f_high, "copy": copy_high, "source_p": 0.65, "source_n": 0.59},
            {"side": 1, "forced": 1.09, "frequency": f_low, "copy": copy_low, "source_p": 0.53, "source_n": 0.59}]


def test_spread_known_answer():
    # 803.52 and 796.48 MHz: 7.04 MHz over an 800 MHz centre is 0.88%; i_copy moves by 0.5867%, gain 1.5.
    result = osc.spread_figures(held_pair(), 1.21, 1.09)
    assert result["spread"] == pytest.approx(0.88, rel=1e-9)
    assert result["gain"] == pytest.approx(0.88 / (100 * 0.0704 / 12.0), rel=1e-6)


def test_spread_catches_a_factor_of_two_and_swapped_extremes():
    doubled = osc.spread_figures(held_pair(807.04e6, 792.96e6), 1.21, 1.09)
    assert doubled["spread"] == pytest.approx(1.76, rel=1e-3)
    pair = held_pair()
    pair[0]["side"], pair[1]["side"] = 1, 0
    pair[0]["forced"], pair[1]["forced"] = 1.09, 1.21
    assert osc.spread_figures(pair, 1.21, 1.09)["spread"] == pytest.approx(-0.88, rel=1e-9)


def test_ring_gain_of_one_when_frequency_follows_current():
    result = osc.spread_figures(held_pair(copy_high=12.0528e-6, copy_low=11.9472e-6), 1.21, 1.09)
    assert result["gain"] == pytest.approx(1.0, rel=1e-6)


def test_spread_with_a_missing_side_or_wrong_level_fails():
    with pytest.raises(MeasurementError):
        osc.spread_figures(held_pair()[:1], 1.21, 1.09)
    with pytest.raises(MeasurementError):
        osc.spread_figures(held_pair(), 1.25, 1.09)
    pair = held_pair()
    pair[1]["copy"] = 0.0
    with pytest.raises(MeasurementError):
        osc.spread_figures(pair, 1.21, 1.09)


def test_spread_rejects_a_false_operating_point():
    above = held_pair()
    above[1]["source_p"] = 1.95
    with pytest.raises(MeasurementError):
        osc.spread_figures(above, 1.21, 1.09)
    missing = held_pair()
    del missing[0]["source_n"]
    with pytest.raises(MeasurementError):
        osc.spread_figures(missing, 1.21, 1.09)


def test_centre_check():
    assert spread.check_centre({"f_high": 803e6, "f_low": 797e6}) == pytest.approx(800e6)
    with pytest.raises(MeasurementError):
        spread.check_centre({"f_high": 813e6, "f_low": 807e6})
    with pytest.raises(MeasurementError):
        spread.check_centre({"f_high": 793e6, "f_low": 787e6})


def test_runaway_runs_by_either_difference():
    trials = [{"code": 32, "upper_difference": -0.018, "lower_difference": 0.002},
              {"code": 16, "upper_difference": -0.03, "lower_difference": -0.662},
              {"code": 29, "upper_difference": 1.10, "lower_difference": 0.01}]
    assert osc.runaway_runs(trials) == [16, 29]
    assert osc.runaway_runs(trials[:1]) == []


# FALSE OPERATING POINTS

def spans(**changed):
    """A period run's record with every checked node well inside the supply, some nodes changed."""
    run = {"code": 33, "upper_difference": -0.002, "lower_difference": -0.003}
    for node in osc.SPAN_NODES:
        run[f"{node}_min"], run[f"{node}_max"] = 0.45, 1.25
    for key, value in changed.items():
        run[key] = value
    return run


def test_a_clean_run_passes():
    assert osc.nodes_outside(spans(), 1.8) == []
    assert osc.invalid_runs([spans(), spans(code=34)], 1.8) == []


def test_a_node_above_the_supply_or_below_ground_fails():
    # The upper string at 400 V with the sources below ground, as one false point left them.
    run = spans(threshold_high_max=400.0, source_p_min=-0.2, source_n_min=-0.15)
    assert osc.nodes_outside(run, 1.8) == [("source_p", -0.2), ("source_n", -0.15), ("threshold_high", 400.0)]
    assert osc.nodes_outside(spans(triangle_max=1.81), 1.8) == [("triangle", 1.81)]
    assert osc.nodes_outside(spans(triangle_max=1.81), 1.89) == []
    assert osc.nodes_outside(spans(bias_n_min=-1e-3), 1.8) == [("bias_n", -1e-3)]
    reasons = osc.invalid_runs([spans(), spans(code=40, balance=9, source_n_max=52.8)], 1.8)
    assert len(reasons) == 1
    assert "code 40, balance 9" in reasons[0] and "source_n at 52.8 V" in reasons[0]


def test_every_checked_node_counts_on_its_own():
    for node in osc.SPAN_NODES:
        assert osc.nodes_outside(spans(**{f"{node}_max": 2.0}), 1.8) == [(node, 2.0)]
        assert osc.nodes_outside(spans(**{f"{node}_min": -0.5}), 1.8) == [(node, -0.5)]


def test_a_missing_or_garbled_node_fails():
    for node in osc.SPAN_NODES:
        run = spans()
        del run[f"{node}_max"]
        with pytest.raises(MeasurementError):
            osc.nodes_outside(run, 1.8)
        with pytest.raises(MeasurementError):
            osc.invalid_runs([spans(), run], 1.8)
    with pytest.raises(MeasurementError):
        osc.nodes_outside(spans(cascode_min=0.9, cascode_max=0.8), 1.8)


def test_a_runaway_fails_on_either_side():
    assert len(osc.invalid_runs([spans(upper_difference=0.62)], 1.8)) == 1
    assert len(osc.invalid_runs([spans(lower_difference=-0.71)], 1.8)) == 1
    assert osc.invalid_runs([spans(upper_difference=0.4, lower_difference=-0.4)], 1.8) == []


def test_the_deck_checks_and_saves_every_node_that_the_bench_reads():
    text = (spice.ROOT / "benches" / "osc_spread.sp").read_text()
    loops = [line.split() for line in text.splitlines() if line.strip().startswith("foreach node")]
    assert len(loops) == 1 and tuple(loops[0][2:]) == osc.SPAN_NODES
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()
    for node in osc.SPAN_NODES:
        assert f"v(xtriangle.{node})" in saved


def false_deck(monkeypatch, tmp_path, run):
    """servo_and_spread on a deck log whose one depth trial is run, with no held trial."""
    words = " ".join(f"{key} {value}" for key, value in run.items() if key != "code")
    log = (f"trial 0 target 0 vctrl 0.85 code {run['code']} {words} cleared 1 beyond_upper 0 beyond_lower 0\n"
           "converged 0 code 32 upper_code 32 lower_code 32\nmissing = 0\n")
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setattr(spice, "run_deck", lambda *arguments, **options: ({"missing": 0.0}, tmp_path))
    corner = spice.Corner("tt", 1.8, 27, tmp_path, tmp_path, tmp_path)
    return corner, [{"target": 800e6, "band": 3, "vctrl": 0.85}]


def test_a_target_with_a_false_run_has_no_spread(monkeypatch, tmp_path, capsys):
    corner, searches = false_deck(monkeypatch, tmp_path, spans(code=32, source_p_max=3.48))
    with pytest.raises(MeasurementError, match="false operating point"):
        osc.servo_and_spread(corner, searches)
    (result,) = osc.servo_and_spread(corner, searches, keep_invalid=True)
    assert "source_p at 3.48 V" in result["invalid"][0]
    capsys.readouterr()
    osc.report_spread(corner, searches[0], result)
    osc.report_decisions([result])
    printed = capsys.readouterr().out
    assert "spread_800_pct" not in printed and "not measured" in printed
    assert "servo_runs_valid = 0" in printed.splitlines()


def test_a_held_count_that_disagrees_with_the_records_fails(monkeypatch, tmp_path):
    corner, searches = false_deck(monkeypatch, tmp_path, spans(code=32))
    monkeypatch.setattr(spice, "run_deck", lambda *arguments, **options: ({"missing": 1.0}, tmp_path))
    with pytest.raises(MeasurementError, match="held"):
        osc.servo_and_spread(corner, searches, keep_invalid=True)


def test_runs_valid_needs_every_target_valid(capsys):
    valid = {"invalid": [], "wrong": []}
    invalid = {"invalid": ["the period run at code 32 ran away"], "wrong": []}
    for results, expected in (([valid, valid], 1), ([valid, invalid], 0), ([invalid, valid], 0), ([], 0)):
        osc.report_decisions(results)
        printed = capsys.readouterr().out.splitlines()
        assert f"servo_runs_valid = {expected}" in printed


# MISMATCH DRAW

def instance_names(deck):
    text = (spice.ROOT / "benches" / deck).read_text()
    return [line.split()[0].lower() for line in text.splitlines() if line[:1] in ("X", "x")]


def test_search_and_spread_decks_draw_the_shared_path_alike():
    # The kit draws mismatch instance by instance in netlist order, so the shared instances must lead both decks.
    search = instance_names("osc_search.sp")
    spread = instance_names("osc_spread.sp")
    shared = [name for name in search if name != "xmcopy_diode"]
    assert search[-1] == "xmcopy_diode"
    assert spread[:len(shared)] == shared
    assert "xtriangle" in spread[len(shared):]


# PERIOD RUNS

def test_every_period_run_passes_through_one_block():
    # The depth, balance and found-code runs share one run, one false-point check and one rerun.
    lines = [line.split() for line in (spice.ROOT / "benches" / "osc_spread.sp").read_text().splitlines()]
    period_runs = [words for words in lines if words[:2] == ["tran", "2n"]]
    assert period_runs == [["tran", "2n", "$&stop", "0", "$&max_step"]] * 2
    assert sum(words[:1] == ["echo"] and words[1:2] == ['"false_point'] for words in lines) == 1
    for record in ("trial", "balance", "final"):
        assert sum(words[:1] == ["echo"] and words[1:2] == [f'"{record}'] for words in lines) == 1
