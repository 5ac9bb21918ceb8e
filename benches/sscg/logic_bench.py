import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import model
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.txt"

# Servo targets. The comparator is strobed 2 reference cycles before each reversal, when the triangle is
# 4/768 of its half swing short of its peak, and its offset adds to the threshold; the threshold is set so that
# the strobed peak of the target code sits half a code below it.
STROBE_FRACTION = 1 - 4 / 768
SERVO_CODES = {"servo_low": 12, "servo_middle": 32, "servo_high": 50}
# Shifts of both thresholds, upward positive. The first two span the comparator offsets that the spread bench's
# mismatch samples imply at tt. The third parts the two searches' codes by 13, as in the worst of those samples
# (31 and 44), where the pair's own offset adds to the comparator's. The triangle characterisation at tt converts
# 1 mV at the comparator into 6.41e-5 of I_ctrl, so its 0.4817 % threshold is 75.2 mV.
SERVO_SHIFTS_MV = {"servo_offset_low": -3.4, "servo_offset_high": 5.2, "servo_offset_wide": -14.2}
THRESHOLD_MV = 75.2
# Every band scaled down so that the fastest point of the table lies this far under 800 MHz
SLOW_RING_MARGIN = 0.9
TOP_FREQUENCY = 800e6

CASES = ["cold_16", "cold_24", "cold_32", "standby_wake", "ratio_write", "standby_through_reset",
         "standby_during_search", "refused_ratio", *SERVO_CODES, *SERVO_SHIFTS_MV, "reference_step",
         "spread_locked", "spread_slip_fast", "spread_slip_slow", "no_band"]


def rewrite(source, target, change):
    """A copy of a parameter file with some of its lines changed; every changed name must be present."""
    text = Path(source).read_text().splitlines()
    seen = set()
    lines = []
    for line in text:
        match = re.match(r"\s*([a-z0-9_]+)\s*=\s*(.*)$", line)
        if match and match.group(1) in change:
            seen.add(match.group(1))
            line = f"{match.group(1)} = {change[match.group(1)](match.group(2))}"
        lines.append(line)
    missing = set(change) - seen
    if missing:
        raise MeasurementError(f"{source} lacks {', '.join(sorted(missing))}")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def threshold_codes(threshold, shift, per_code):
    """The deepest codes whose strobed upper and lower peaks, from a centred start, stay inside thresholds at
    threshold plus and minus threshold less the shift, and the servo's code, their mean rounded down."""
    if not (threshold > 0 and per_code > 0 and abs(shift) < threshold):
        raise MeasurementError(f"no servo codes for threshold {threshold}, shift {shift}, {per_code} a code")
    peak = per_code / 2 * STROBE_FRACTION
    upper, lower = (min(63, math.floor(limit / peak)) for limit in (threshold + shift, threshold - shift))
    return upper, lower, (upper + lower) // 2


def case_parameters(case, folder):
    """The parameter file and options of one case."""
    if case in SERVO_SHIFTS_MV:
        threshold = float(model_value(PARAMETERS, "triangle_threshold_fraction"))
        shift = SERVO_SHIFTS_MV[case] / THRESHOLD_MV * threshold
        _, _, code = threshold_codes(threshold, shift, float(model_value(PARAMETERS, "triangle_fraction_per_code")))
        path = rewrite(PARAMETERS, folder / f"{case}.txt",
                       {"triangle_comparator_offset_fraction": lambda value: f"{shift:.6e}"})
        return path, {"name": "servo", "target_code": code}
    if case in SERVO_CODES:
        code = SERVO_CODES[case]
        per_code = float(model_value(PARAMETERS, "triangle_fraction_per_code"))
        threshold = (code + 0.5) * per_code / 2 * STROBE_FRACTION
        path = rewrite(PARAMETERS, folder / f"{case}.txt",
                       {"triangle_threshold_fraction": lambda value: f"{threshold:.6e}"})
        return path, {"name": "servo", "target_code": code}
    if case == "no_band":
        fastest = max(float(f) for band in range(32) for f in model_value(PARAMETERS, f"vco_band_{band}_hz").split())
        scale = SLOW_RING_MARGIN * TOP_FREQUENCY / fastest
        scaled = {f"vco_band_{band}_hz": lambda value: " ".join(f"{float(f) * scale:.6e}" for f in value.split())
                  for band in range(32)}
        return rewrite(PARAMETERS, folder / f"{case}.txt", scaled), {"name": case}
    return PARAMETERS, {"name": case}


def model_value(path, name):
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"\s*{name}\s*=\s*([^#]+)", line)
        if match:
            return match.group(1).strip()
    raise MeasurementError(f"{path} lacks {name}")


# Checks that fail on the present design, kept in the bench and printed, with the reason; a case whose only
# failing checks are listed here does not count in failed_cases.
LISTED_MISSES = {}


def failing_checks(output):
    """Names of the checks that an output reports as failed."""
    return [match.strip() for match in re.findall(r"^check (.+?)\s+FAIL$", output, re.MULTILINE)]


def listed_miss(case, output):
    """True when the case failed only on listed checks, and the model itself ran to its verdict."""
    failing = failing_checks(output)
    return bool(failing) and re.search(r"^verdict = fail$", output, re.MULTILINE) is not None and \
        all((case, check) in LISTED_MISSES for check in failing)


def run_case(binary, case, folder):
    """One case's verdict: it passes only when the model ran and printed a passing verdict."""
    try:
        parameters, options = case_parameters(case, folder)
    except MeasurementError as problem:
        return False, f"check parameters for the case                     FAIL\n{problem}\n"
    arguments = [str(binary), "case", "--parameters", str(parameters)]
    for name, value in options.items():
        arguments += ["--" + name.replace("_", "-"), str(value)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    verdicts = re.findall(r"^verdict = (pass|fail)$", result.stdout, re.MULTILINE)
    passed = result.returncode == 0 and verdicts == ["pass"]
    (folder / f"{case}.log").write_text(output)
    return passed, output


def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.build(folder / "model_build")
    print(f"logic bench: Verilated sscg_logic around the model with {PARAMETERS.relative_to(ROOT)}")

    failed = misses = 0
    for case in CASES:
        passed, output = run_case(binary, case, folder)
        missed = not passed and listed_miss(case, output)
        if not passed:
            for line in output.splitlines():
                if not line.startswith(("logic = ", "verdict = ")):
                    print(f"  {case}: {line[6:] if line.startswith('check ') else line}")
        if missed:
            for check in failing_checks(output):
                print(f"  {case}: listed miss, {check}: {LISTED_MISSES[(case, check)]}")
        print(f"case {case}: {'pass' if passed else 'listed miss' if missed else 'FAIL'}")
        failed += not passed and not missed
        misses += missed
    print(f"listed_misses = {misses}")
    print(f"failed_cases = {failed}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_cases_cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"logic bench done in {time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
