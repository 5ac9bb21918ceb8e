import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.sscg import osc
from benches.sscg.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
TRIAL = re.compile(r"^depth_trial code (\d+) beyond_upper ([01]) beyond_lower ([01])$", re.MULTILINE)
RESULT = re.compile(r"^depth_search upper (\d+) lower (\d+) depth (\d+) balance (\d+) failed ([01])$", re.MULTILINE)


def searched(output):
    """The depth trials that the logic printed, in order, and its upper, lower and set codes."""
    trials = [{"code": int(code), "beyond_upper": int(upper), "beyond_lower": int(lower), "cleared": 1}
              for code, upper, lower in TRIAL.findall(output)]
    results = RESULT.findall(output)
    if len(results) != 1 or not trials:
        raise MeasurementError("the logic printed no single search result after its trials")
    upper, lower, depth, _, failed = map(int, results[0])
    if failed:
        raise MeasurementError("the logic's depth search failed")
    return trials, (depth, upper, lower)


def replayed(trials):
    """The bench's replay of the same decisions."""
    return osc.replay_depth(trials)


@pytest.fixture(scope="module")
def sequence_test(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the logic's search"
    folder = tmp_path_factory.mktemp("depth_replay")
    sources = [ROOT / "tests/logic/sequence_test.sv", ROOT / "tests/logic/analog_standin.sv",
               *sorted((ROOT / "logic").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "sequence_test.vvp"), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "sequence_test.vvp"


# The stand-in's offset counts downward in units of the threshold, so -0.07 lifts both thresholds by 7 %.
@pytest.mark.parametrize("threshold, offset, slope_mismatch", [
    (37.0, 0.0, 0.0),
    (33.0, -0.07, 0.0),
    (33.0, 0.2, 0.0),
    (22.0, 0.02, 0.04),
])
def test_logic_sets_the_code_that_the_bench_replays(sequence_test, threshold, offset, slope_mismatch):
    result = subprocess.run(["vvp", "-n", str(sequence_test), "+case=search", f"+threshold={threshold}",
                             f"+offset={offset}", f"+slope_mismatch={slope_mismatch}"],
                            capture_output=True, text=True, timeout=300)
    assert "case search: PASS" in result.stdout, result.stdout
    trials, logic = searched(result.stdout)
    assert replayed(trials) == logic
    if offset:
        assert logic[1] != logic[2], "a shift of both thresholds must part the two searches"


# REPLAY CHECKS ON FIXED TRIALS

LOGIC_OUTPUT = """depth_trial code 32 beyond_upper 1 beyond_lower 0
depth_trial code 16 beyond_upper 0 beyond_lower 0
depth_trial code 48 beyond_upper 1 beyond_lower 1
depth_trial code 24 beyond_upper 1 beyond_lower 0
depth_trial code 40 beyond_upper 1 beyond_lower 1
depth_trial code 20 beyond_upper 0 beyond_lower 0
depth_trial code 36 beyond_upper 1 beyond_lower 0
depth_trial code 22 beyond_upper 0 beyond_lower 0
depth_trial code 38 beyond_upper 1 beyond_lower 1
depth_trial code 23 beyond_upper 1 beyond_lower 0
depth_trial code 37 beyond_upper 1 beyond_lower 0
depth_search upper 22 lower 37 depth 29 balance 8 failed 0
"""


def test_printed_search_replays_to_its_own_codes():
    trials, logic = searched(LOGIC_OUTPUT)
    assert len(trials) == 11
    assert replayed(trials) == (29, 22, 37)


@pytest.mark.parametrize("depth", [28, 30, 37])
def test_another_set_code_does_not_replay(depth):
    trials, _ = searched(LOGIC_OUTPUT)
    assert replayed(trials)[0] != depth


def test_swapped_decisions_do_not_replay():
    swapped = re.sub(r"beyond_upper (\d) beyond_lower (\d)", r"beyond_upper \2 beyond_lower \1", LOGIC_OUTPUT)
    trials, logic = searched(swapped)
    with pytest.raises(MeasurementError):
        replayed(trials)


@pytest.mark.parametrize("output", [
    "",
    LOGIC_OUTPUT.replace("depth_search upper 22 lower 37 depth 29 balance 8 failed 0\n", ""),
    LOGIC_OUTPUT.replace("failed 0", "failed 1"),
    LOGIC_OUTPUT + "depth_search upper 22 lower 37 depth 29 balance 8 failed 0\n",
    "depth_search upper 22 lower 37 depth 29 balance 8 failed 0\n",
])
def test_missing_or_failed_search_fails(output):
    with pytest.raises(MeasurementError):
        searched(output)
