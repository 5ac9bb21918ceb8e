import shutil

import pytest

from benches.sscg import logic_reset
from benches.sscg.measure import MeasurementError


# PARSING

def test_known_count():
    text = "samples = 60000\nunknown_outputs = 3\nreset_test.sv:87: $finish called\n"
    assert logic_reset.parse_unknown_outputs(text) == 3


def test_zero_count():
    assert logic_reset.parse_unknown_outputs("unknown_outputs = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(MeasurementError):
        logic_reset.parse_unknown_outputs("samples = 60000\n")


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = -1", "unknown_outputs = 2.5",
                                  "unknown_outputs = ", "unknown_outputs = 3 4"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        logic_reset.parse_unknown_outputs(f"samples = 10\n{line}\n")


def test_repeated_line_fails():
    with pytest.raises(MeasurementError):
        logic_reset.parse_unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


# TOOLS AND SOURCES

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(MeasurementError):
        logic_reset.run(tmp_path / "run")


def test_missing_sources_fail(tmp_path):
    (tmp_path / "logic").mkdir()
    with pytest.raises(MeasurementError):
        logic_reset.sources(tmp_path)


def test_compile_error_fails(tmp_path):
    root = tmp_path / "tree"
    (root / "logic").mkdir(parents=True)
    (root / "tests" / "logic").mkdir(parents=True)
    (root / "logic" / "broken.sv").write_text("module broken(; endmodule\n")
    (root / "tests" / "logic" / "reset_test.sv").write_text("module reset_test; endmodule\n")
    with pytest.raises(MeasurementError):
        logic_reset.run(tmp_path / "run", root)
