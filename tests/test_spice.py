import pytest

from benches.sscg import spice
from benches.sscg.measure import MeasurementError

DECK = """title
.include corner.spice
.param band = 0
.PARAM vctrl=0.85
.param vctrl_low = 0.5
"""


def test_parameters_are_set_on_their_own_lines():
    text = spice.set_parameters(DECK, {"band": 7, "vctrl": 1.2})
    assert ".param band = 7\n" in text
    assert ".param vctrl = 1.2\n" in text
    assert ".param vctrl_low = 0.5" in text


def test_a_missing_parameter_fails():
    with pytest.raises(MeasurementError):
        spice.set_parameters(DECK, {"ratio": 16})


def test_a_twice_declared_parameter_fails():
    with pytest.raises(MeasurementError):
        spice.set_parameters(DECK + ".param band = 3\n", {"band": 1})


def test_mismatch_seed_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert spice.mismatch_seed() == 7
    monkeypatch.delenv("SIGNOFF_SEED")
    assert spice.mismatch_seed() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(MeasurementError):
        spice.mismatch_seed()
