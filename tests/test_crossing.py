import pytest

from benches.sscg import crossing, osc
from benches.sscg.measure import MeasurementError

SPANS = {"source_p": (0.52, 0.71), "source_n": (0.63, 0.64), "threshold_high": (0.62, 0.74),
         "threshold_low": (0.53, 0.65), "triangle": (1.17, 1.44), "centre_level": (1.30, 1.31),
         "bias_n": (0.63, 0.64), "cascode": (0.85, 0.86)}


def period_line(index, code, upper_limit, lower_limit, target=0):
    """A depth trial's log line whose upper peak is beyond past upper_limit and lower peak past lower_limit."""
    upper, lower = int(code > upper_limit), int(code > lower_limit)
    words = [f"trial {index} target {target} vctrl 0.8985 code {code}",
             f"upper_difference {0.01 if upper else -0.01} lower_difference {0.01 if lower else -0.01}",
             f"upper_level {1.30 + code * 2e-3} lower_level {1.30 - code * 2e-3} centre_level 1.30",
             f"cleared 1 beyond_upper {upper} beyond_lower {lower}"]
    words += [f"{node}_max {high} {node}_min {low}" for node, (low, high) in SPANS.items()]
    return " ".join(words)


def search_log(upper_limit, lower_limit, after=()):
    """The spread deck's log of one target's depth search, as it runs it, and its converged line."""
    lines, upper, lower, index = [], 0, 0, 0
    for bit in reversed(range(6)):
        candidates = (upper + (1 << bit), lower + (1 << bit))
        for code in dict.fromkeys(candidates):
            lines.append(period_line(index, code, upper_limit, lower_limit))
            index += 1
        if candidates[0] <= upper_limit:
            upper = candidates[0]
        if candidates[1] <= lower_limit:
            lower = candidates[1]
    lines.append(f"converged 0 code {(upper + lower) // 2} upper_code {upper} lower_code {lower}")
    lines.append(f"balanced 0 code {(upper + lower) // 2} balance 1 kept 0")
    lines += list(after)
    lines.append("missing = 0")
    return "\n".join(lines) + "\n"


@pytest.fixture
def deck_log(monkeypatch, tmp_path):
    """Serves a written log as the spread deck's run."""
    def serve(text):
        (tmp_path / "run.log").write_text(text)
        monkeypatch.setattr(osc.spice, "run_deck",
                            lambda name, deck, corner, parameters, figures, minutes: ({"missing": 0}, tmp_path))
    return serve


class Corner:
    vdd = 1.71


SEARCH = [{"target": 800e6, "band": 1, "vctrl": 0.8985}]


# ENDED SEARCHES

def test_an_end_code_on_either_side_is_a_failed_search():
    assert osc.ended_searches(33, 29) == []
    assert osc.ended_searches(1, 62) == []
    assert len(osc.ended_searches(63, 29)) == 1 and "upper" in osc.ended_searches(63, 29)[0]
    assert len(osc.ended_searches(33, 0)) == 1 and "lower" in osc.ended_searches(33, 0)[0]
    assert len(osc.ended_searches(0, 63)) == 2


def test_a_search_that_never_reaches_its_threshold_comes_back_ended(deck_log):
    # The upper peak stays inside at every code, the lower search ends at 53.
    deck_log(search_log(99, 53.5))
    (result,) = osc.servo_and_spread(Corner, SEARCH, keep_invalid=True)
    assert (result["upper_code"], result["lower_code"]) == (63, 53)
    assert result["ended"] and not result["invalid"]
    assert not osc.measured(result)
    assert crossing.searches_inside([result]) == 0


def test_an_ended_search_without_keep_invalid_fails(deck_log):
    deck_log(search_log(33.5, 99))
    with pytest.raises(MeasurementError):
        osc.servo_and_spread(Corner, SEARCH)


def test_a_deck_that_runs_on_after_an_ended_search_fails(deck_log):
    balance = period_line(99, 63, 99, 53.5).replace("trial 99", "balance 0") + " balance 8"
    deck_log(search_log(99, 53.5, after=[balance]))
    with pytest.raises(MeasurementError):
        osc.servo_and_spread(Corner, SEARCH, keep_invalid=True)


def test_a_garbled_search_line_fails(deck_log):
    deck_log(search_log(99, 53.5).replace("beyond_upper 0", "beyond_upper x", 1))
    with pytest.raises(MeasurementError):
        osc.servo_and_spread(Corner, SEARCH, keep_invalid=True)


# THE ROW'S FIGURE

def test_searches_inside_needs_every_target_measured():
    inside = {"invalid": [], "ended": []}
    ended = {"invalid": [], "ended": ["the upper search ended at code 63"]}
    invalid = {"invalid": ["the period run at code 32 ran away"], "ended": []}
    assert crossing.searches_inside([inside, inside]) == 1
    assert crossing.searches_inside([inside, ended]) == 0
    assert crossing.searches_inside([ended, inside]) == 0
    assert crossing.searches_inside([invalid, inside]) == 0
    assert crossing.searches_inside([]) == 0
