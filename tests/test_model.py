import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.sscg import model, spice
from benches.sscg.measure import MeasurementError

CASE = Path(__file__).parent / "cases" / "model_tt.txt"


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    """The model's analog part alone: the filter and step commands hold the logic's pins fixed."""
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["make", "-C", str(model.MODEL_SOURCE), f"BUILD={folder}", "analog"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "sscg_model_analog"


def values(path=CASE):
    found = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0]
        if "=" in line:
            name, value = line.split("=", 1)
            found[name.strip()] = value.split()
    return found


def band_800():
    """The band of the case file whose middle point lies nearest 800 MHz, so the cases follow a regenerated file."""
    found = values()
    middles = [float(found[f"vco_band_{band}_hz"][len(found[f"vco_band_{band}_hz"]) // 2]) for band in range(32)]
    return int(np.argmin(np.abs(np.log(np.array(middles) / 800e6))))


def rewritten(tmp_path, change):
    lines = [change(line) for line in CASE.read_text().splitlines()]
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def model_run(binary, *arguments):
    return subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True)


# FILTER

@pytest.mark.parametrize("wide", [1, 0])
def test_filter_step_against_its_closed_form(binary, wide):
    # A constant current into C2 with the zero resistor and C1 behind it:
    # vctrl = v0 + I t / (C1 + C2) + I R C1^2 / (C1 + C2)^2 (1 - exp(-t / tau)), tau = R C1 C2 / (C1 + C2)
    found = values()
    c1, c2 = float(found["filter_c1_f"][0]), float(found["filter_c2_f"][0])
    r = float(found["filter_zero_wide_ohm" if wide else "filter_zero_spread_ohm"][0])
    current, start = (10e-6, 0.5) if wide else (4e-9, 0.8)
    tau = r * c1 * c2 / (c1 + c2)
    stop = 5 * tau
    result = model_run(binary, "filter", "--parameters", CASE, "--current", current, "--gear", wide,
                       "--start", start, "--stop", stop, "--samples", 25)
    assert result.returncode == 0, result.stderr
    samples = np.array([[float(word) for word in line.split()[1:]] for line in result.stdout.splitlines()
                        if line.startswith("sample")])
    assert len(samples) == 25
    time, vctrl = samples[:, 0], samples[:, 2]
    expected = start + current * time / (c1 + c2) + current * r * c1 ** 2 / (c1 + c2) ** 2 * (1 - np.exp(-time / tau))
    assert vctrl == pytest.approx(expected, rel=1e-7, abs=1e-9)
    # Charge is conserved on the two capacitors
    charge = c1 * (samples[:, 1] - start) + c2 * (vctrl - start)
    assert charge == pytest.approx(current * time, rel=1e-7)


# STEP RESPONSE

def frequency(binary, band, vctrl, path=CASE):
    result = model_run(binary, "frequency", "--parameters", path, "--band", band, "--vctrl", vctrl)
    assert result.returncode == 0, result.stderr
    return float(result.stdout.split("frequency_hz = ")[1])


def test_band_table_through_its_points_and_straight_beyond(binary):
    found = values()
    volts = [float(v) for v in found["vco_vctrl_v"]]
    for band in (0, 13, 31):
        points = [float(f) for f in found[f"vco_band_{band}_hz"]]
        assert [frequency(binary, band, v) for v in volts] == pytest.approx(points, rel=1e-9)
        # Monotone between the points, and on the end segments' lines just beyond the ends
        inside = [frequency(binary, band, v) for v in np.linspace(volts[0], volts[-1], 41)]
        assert np.all(np.diff(inside) > 0)
        outside = [frequency(binary, band, volts[-1] + d) for d in (0.05, 0.1)]
        assert outside[1] - outside[0] == pytest.approx(outside[0] - points[-1], rel=1e-6)


def test_band_table_lies_between_its_neighbours(binary):
    found = values()
    volts = [float(v) for v in found["vco_vctrl_v"]]
    middle = (volts[1] + volts[2]) / 2
    low, high = (float(f) for f in found["vco_band_5_hz"][1:3])
    assert low < frequency(binary, 5, middle) < high


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
def test_step_response_corrects_the_error(binary, step):
    errors = model.model_step_response(CASE, band_800(), 0.8, 16, step, 120, ratio=32, own_vctrl=True, binary=binary)
    assert len(errors) == 120
    assert errors[0] == pytest.approx(step, abs=2e-12)
    # The error moves toward zero: a late feedback speeds the ring, an early one slows it
    assert math.copysign(1, step) * errors[10] < 0.8 * abs(step)
    assert np.max(np.abs(errors[-20:])) < 0.3 * abs(step)


def test_step_response_against_the_averaged_loop(binary, tmp_path):
    # The detector's pulses averaged over each cycle give a continuous loop: pump current I e / T into C2, C1
    # behind the zero resistor, and the error falling at the ring's relative frequency change. The charge
    # curves are those of the branch currents alone, since the averaged loop has no switching charge.
    case = branch_current_file(tmp_path)
    found = values()
    c1, c2 = float(found["filter_c1_f"][0]), float(found["filter_c2_f"][0])
    r = float(found["filter_zero_wide_ohm"][0])
    pump = float(found["pump_wide_up_a"][0])
    band, ratio, cycles, step = band_800(), 32, 150, 0.5e-9
    stepped = model.model_step_response(case, band, 0.8, 16, step, cycles, own_vctrl=True, binary=binary)
    still = model.model_step_response(case, band, 0.8, 16, 0.0, cycles, own_vctrl=True, binary=binary)
    result = model_run(binary, "step", "--parameters", case, "--band", band, "--vctrl", 0.8, "--trim", 16,
                       "--step", 0, "--cycles", 1, "--start", "settled")
    vctrl = float(result.stdout.split("settled_vctrl_v = ")[1].split()[0])
    gain = (frequency(binary, band, vctrl + 1e-4) - frequency(binary, band, vctrl - 1e-4)) / 2e-4
    carrier = ratio * 25e6
    period, dt = 40e-9, 0.1e-9
    v1 = v2 = 0.0
    error = step
    averaged = []
    for k in range(int(cycles * period / dt)):
        if k % int(period / dt) == 0:
            averaged.append(error)
        current = pump * error / period
        v1, v2, error = (v1 + (v2 - v1) / r / c1 * dt, v2 + (current - (v2 - v1) / r) / c2 * dt,
                         error - gain * v2 / carrier * dt)
    assert np.max(np.abs((stepped - still) - np.array(averaged))) < 0.03 * step


def trim_nulling():
    """The trim code whose net charge per cycle in the case file lies nearest zero."""
    return int(np.argmin(np.abs(np.array(values()["pump_net_charge_c"], dtype=float))))


def test_steps_of_both_signs_mirror_each_other(binary):
    trim = trim_nulling()
    late = model.model_step_response(CASE, band_800(), 0.8, trim, 0.4e-9, 60, own_vctrl=True, binary=binary)
    early = model.model_step_response(CASE, band_800(), 0.8, trim, -0.4e-9, 60, own_vctrl=True, binary=binary)
    # Only the small static error from the pump's residual net charge keeps the sum from zero
    assert np.max(np.abs(late + early)) < 30e-12
    assert late[5] > 0 > early[5]


LEAN_KEYS = ("corner", "vdd_v", "temp_c", "vco_vctrl_v", "filter_c1_f", "filter_c2_f", "filter_zero_wide_ohm",
             "filter_zero_spread_ohm", "pump_wide_up_a", "pump_wide_down_a", "pump_trim_step_a", "pump_spread_up_a",
             "pump_spread_down_a", "pfd_reset_width_s")


def curve_trim():
    return int(float(values()["pump_curve_trim"][0]))


def lean_file(tmp_path, band, trim, extra=""):
    """A lean step file cut from the case file: one band and the wide gear's charge curve."""
    found = values()
    keys = LEAN_KEYS + (f"vco_band_{band}_hz", "pump_wide_skew_s", "pump_wide_charge_c")
    lines = [f"{name} = {' '.join(found[name])}" for name in keys] + [f"pump_trim_code = {trim}"]
    path = tmp_path / "lean.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_lean_file_steps_like_the_whole_file(binary, tmp_path):
    band, trim = band_800(), curve_trim()
    whole = model.model_step_response(CASE, band, 0.8, trim, 0.5e-9, 80, own_vctrl=True, binary=binary)
    lean = model.model_step_response(lean_file(tmp_path, band, trim), band, 0.8, trim, 0.5e-9, 80, own_vctrl=True,
                                     binary=binary)
    # Only the leakage, absent from a lean file, parts them
    assert np.max(np.abs(lean - whole)) < 1e-12
    assert lean[10] < 0.8 * 0.5e-9


def test_lean_file_refuses_other_commands_codes_bands_and_names(binary, tmp_path):
    band, trim = band_800(), curve_trim()
    path = lean_file(tmp_path, band, trim)
    assert model_run(binary, "frequency", "--parameters", path, "--band", band, "--vctrl", 0.8).returncode != 0
    for other_band, other_trim in ((band, (trim + 1) % 32), ((band + 1) % 32, trim)):
        result = model_run(binary, "step", "--parameters", path, "--band", other_band, "--vctrl", 0.8,
                           "--trim", other_trim, "--step", 0.5e-9, "--cycles", 5)
        assert result.returncode != 0
    path = lean_file(tmp_path, band, trim, extra="ring_gain = 1.0\n")
    result = model_run(binary, "step", "--parameters", path, "--band", band, "--vctrl", 0.8, "--trim", trim,
                       "--step", 0.5e-9, "--cycles", 5)
    assert result.returncode != 0 and "unknown name" in result.stderr


# CHARGE CURVES

def carried(found, gear, skew, trim):
    """Charge of the model's branch currents in one detector cycle at a skew."""
    width = float(found["pfd_reset_width_s"][0])
    up = float(found[f"pump_{gear}_up_a"][0])
    down = float(found[f"pump_{gear}_down_a"][0])
    if gear == "wide":
        down += (trim - 16) * float(found["pump_trim_step_a"][0])
    return up * (width + max(skew, 0)) - down * (width + max(-skew, 0))


def curve_file(tmp_path, curves, leakage=True, name="curves.txt"):
    """The case file with the given charge curves, {gear: (skews, charges)}, and no standby leakage, so that a
    cycle's charge is the pump's alone."""
    def change(line):
        key = line.split("=")[0].strip()
        for gear, (skews, charges) in curves.items():
            if key == f"pump_{gear}_skew_s":
                return f"{key} = " + " ".join(f"{value:.9e}" for value in skews)
            if key == f"pump_{gear}_charge_c":
                return f"{key} = " + " ".join(f"{value:.9e}" for value in charges)
        if key == "vctrl_leakage_a" and not leakage:
            return f"{key} = 0"
        return line
    path = rewritten(tmp_path, change)
    return path.rename(tmp_path / name)


def branch_current_file(tmp_path):
    """The case file with curves that the branch currents carry exactly, at the curve's trim code."""
    found = values()
    trim = curve_trim()
    curves = {}
    for gear, reach in (("wide", 2e-9), ("spread", 20e-9)):
        skews = np.linspace(-reach, reach, 9)
        curves[gear] = (skews, [carried(found, gear, skew, trim) for skew in skews])
    return curve_file(tmp_path, curves, name="branch_currents.txt")


def first_cycle_charge(binary, path, gear, skew, trim):
    result = model_run(binary, "step", "--parameters", path, "--band", band_800(), "--vctrl", 0.8, "--trim", trim,
                       "--step", skew, "--cycles", 2, "--gear", gear, "--start", "settled")
    assert result.returncode == 0, result.stderr
    found = re.search(r"^charge 0 (\S+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return float(found.group(1))


# A line through the origin at twice the design's branch current in the wide gear and three times in the
# spreading gear, neither of which the branch currents carry, so the model must take the curve
KNOWN_SLOPES = {"wide": (20e-6, 2e-9), "spread": (12e-9, 10e-9)}


@pytest.mark.parametrize("gear", ["wide", "spread"])
@pytest.mark.parametrize("sign", [1, -1])
def test_known_curve_gives_its_charge_in_both_gears_and_signs(binary, tmp_path, gear, sign):
    slope, reach = KNOWN_SLOPES[gear]
    skews = np.linspace(-reach, reach, 11)
    path = curve_file(tmp_path, {gear: (skews, slope * skews)}, leakage=False)
    trim = curve_trim()
    for fraction in (0.05, 0.3, 0.9):
        skew = sign * fraction * reach
        assert first_cycle_charge(binary, path, gear, skew, trim) == pytest.approx(slope * skew, rel=1e-3)


@pytest.mark.parametrize("gear", ["wide", "spread"])
def test_beyond_the_curve_the_branch_currents_carry_the_rest(binary, tmp_path, gear):
    slope, reach = KNOWN_SLOPES[gear]
    skews = np.linspace(-reach, reach, 11)
    path = curve_file(tmp_path, {gear: (skews, slope * skews)}, leakage=False)
    found, trim = values(), curve_trim()
    for sign in (1, -1):
        end, skew = sign * reach, sign * 1.4 * reach
        expected = slope * end + carried(found, gear, skew, trim) - carried(found, gear, end, trim)
        assert first_cycle_charge(binary, path, gear, skew, trim) == pytest.approx(expected, rel=1e-3)


def test_other_trim_code_moves_the_charge_by_its_down_current(binary, tmp_path):
    slope, reach = KNOWN_SLOPES["wide"]
    skews = np.linspace(-reach, reach, 11)
    path = curve_file(tmp_path, {"wide": (skews, slope * skews)}, leakage=False)
    found, trim = values(), curve_trim()
    other = (trim + 5) % 32
    skew = -0.3e-9
    expected = slope * skew + carried(found, "wide", skew, other) - carried(found, "wide", skew, trim)
    assert first_cycle_charge(binary, path, "wide", skew, other) == pytest.approx(expected, rel=1e-3)


def test_step_correction_follows_a_curve_1_4_times_steeper(binary, tmp_path):
    # The loop bench's correction row compares these corrections, so a curve 1.4 times off must show
    found = values()
    skews = np.array([float(value) for value in found["pump_wide_skew_s"]])
    charges = np.array([float(value) for value in found["pump_wide_charge_c"]])
    trim, band = curve_trim(), band_800()
    corrections = []
    for scale in (1.0, 1.4):
        path = curve_file(tmp_path, {"wide": (skews, scale * charges)}, name=f"scaled_{scale}.txt")
        upper = model.model_step_response(path, band, 0.8, trim, 100e-12, 5, own_vctrl=True, binary=binary)
        lower = model.model_step_response(path, band, 0.8, trim, -100e-12, 5, own_vctrl=True, binary=binary)
        response = (upper - lower) / 2
        corrections.append((response[-1] - response[0]) / (len(response) - 1))
    assert corrections[0] < 0
    assert corrections[1] / corrections[0] == pytest.approx(1.4, rel=0.1)


@pytest.mark.parametrize("change", [
    lambda line: None if line.startswith("pump_wide_charge_c") else line,
    lambda line: None if line.startswith("pump_spread_skew_s") else line,
    lambda line: None if line.startswith("pump_curve_trim") else line,
    lambda line: line.rsplit(" ", 1)[0] if line.startswith("pump_spread_charge_c") else line,
    lambda line: line.replace("e", "x", 3) if line.startswith("pump_wide_charge_c") else line,
    lambda line: "pump_wide_skew_s = 2e-9 1e-9 0 -1e-9 -2e-9" if line.startswith("pump_wide_skew_s") else line,
    lambda line: "pump_wide_skew_s = 0 1e-9 2e-9 3e-9 4e-9" if line.startswith("pump_wide_skew_s") else line,
    lambda line: ("pump_wide_charge_c = " + " ".join(reversed(line.split("=")[1].split()))
                  if line.startswith("pump_wide_charge_c") else line),
    lambda line: "pump_curve_trim = 32" if line.startswith("pump_curve_trim") else line,
])
def test_missing_or_garbled_curve_fails(binary, tmp_path, change):
    path = rewritten(tmp_path, change)
    result = model_run(binary, "step", "--parameters", path, "--band", band_800(), "--vctrl", 0.8, "--trim", 16,
                       "--step", 0.5e-9, "--cycles", 5)
    assert result.returncode != 0
    assert str(path) in result.stderr


def test_lean_file_without_its_curve_fails(binary, tmp_path):
    band, trim = band_800(), curve_trim()
    path = lean_file(tmp_path, band, trim)
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("pump_wide_skew_s"))
    path.write_text(text + "\n")
    result = model_run(binary, "step", "--parameters", path, "--band", band, "--vctrl", 0.8, "--trim", trim,
                       "--step", 0.5e-9, "--cycles", 5)
    assert result.returncode != 0 and "pump_wide_skew_s" in result.stderr


# SPREADING-GEAR BANDWIDTH

def test_spreading_bandwidth_against_the_continuous_loop(binary, tmp_path):
    # Charge pump, C2 across C1 in series with the zero resistor, and the ring's gain at the settled vctrl; the
    # charge curves are the branch currents' alone, as in the continuous loop
    case = branch_current_file(tmp_path)
    found = values()
    c1, c2 = float(found["filter_c1_f"][0]), float(found["filter_c2_f"][0])
    r = float(found["filter_zero_spread_ohm"][0])
    # The tri-state detector's gain is the up current for a late feedback and the down current for an early one
    pump = (float(found["pump_spread_up_a"][0]) + float(found["pump_spread_down_a"][0])) / 2
    band, ratio = band_800(), 32
    result = model_run(binary, "bandwidth", "--parameters", case, "--ratio", ratio, "--band", band)
    assert result.returncode == 0, result.stderr
    vctrl = float(result.stdout.split("vctrl_v = ")[1].split()[0])
    measured = float(result.stdout.split("bandwidth_khz = ")[1].split()[0]) * 1e3
    gain = (frequency(binary, band, vctrl + 1e-4) - frequency(binary, band, vctrl - 1e-4)) / 2e-4
    f = np.logspace(2.5, 4.5, 20001)
    s = 2j * np.pi * f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    loop = pump * impedance * gain / (ratio * s)
    closed = np.abs(loop / (1 + loop))
    expected = f[np.nonzero(closed >= 1 / np.sqrt(2))[0][-1]]
    assert measured == pytest.approx(expected, rel=0.01)


# PARAMETER FILE

def test_missing_parameter_file_fails(binary, tmp_path):
    result = model_run(binary, "filter", "--parameters", tmp_path / "absent.txt", "--current", 1e-6, "--gear", 1,
                       "--start", 0.5, "--stop", 1e-6)
    assert result.returncode != 0 and "cannot open" in result.stderr
    with pytest.raises(MeasurementError):
        model.model_step_response(tmp_path / "absent.txt", 4, 0.8, 16, 0.5e-9, 10, binary=binary)


@pytest.mark.parametrize("change", [
    lambda line: "filter_c1_f = 195p" if line.startswith("filter_c1_f") else line,
    lambda line: None if line.startswith("pump_trim_step_a") else line,
    lambda line: line.rsplit(" ", 1)[0] if line.startswith("pump_net_charge_c") else line,
    lambda line: line + " 1e9" if line.startswith("vco_band_7_hz") else line,
    lambda line: "vco_vctrl_v = 0.3 0.85 0.5 1.2 1.5" if line.startswith("vco_vctrl_v") else line,
    lambda line: "vco_band_3_hz = 9e8 8e8 7e8 6e8 5e8" if line.startswith("vco_band_3_hz") else line,
    lambda line: line.replace("=", "") if line.startswith("ring_gain") else line,
    lambda line: line + "\nring_gains = 0.9" if line.startswith("ring_gain") else line,
    lambda line: line + "\nring_gain = 0.9" if line.startswith("ring_gain") else line,
    lambda line: "filter_c2_f = nan" if line.startswith("filter_c2_f") else line,
])
def test_garbled_parameter_file_fails(binary, tmp_path, change):
    path = rewritten(tmp_path, change)
    result = model_run(binary, "filter", "--parameters", path, "--current", 1e-6, "--gear", 1, "--start", 0.5,
                       "--stop", 1e-6)
    assert result.returncode != 0
    assert str(path) in result.stderr


def test_unchanged_parameter_file_reads(binary, tmp_path):
    path = rewritten(tmp_path, lambda line: line)
    result = model_run(binary, "filter", "--parameters", path, "--current", 1e-6, "--gear", 1, "--start", 0.5,
                       "--stop", 1e-6)
    assert result.returncode == 0, result.stderr


# WORST CASES AND OUTPUT

def test_worst_is_the_largest_in_either_order():
    first = {"a": {"cold_lock_us": 20.0}, "b": {"cold_lock_us": 31.5}}
    second = {"b": {"cold_lock_us": 31.5}, "a": {"cold_lock_us": 20.0}}
    assert model.worst(first, "cold_lock_us") == (31.5, "b")
    assert model.worst(second, "cold_lock_us") == (31.5, "b")


def test_worst_fails_on_a_missing_figure():
    with pytest.raises(MeasurementError):
        model.worst({"a": {"cold_lock_us": 20.0}, "b": {}}, "cold_lock_us")
    with pytest.raises(MeasurementError):
        model.worst({}, "cold_lock_us")


def test_parse_keeps_numbers_and_lines():
    figures, other = model.parse("logic = sscg_logic (Verilated)\ncold_lock_us = 18.5\nerror 0 1e-9 5e-10\n")
    assert figures["cold_lock_us"] == 18.5
    assert other == ["error 0 1e-9 5e-10"]
    with pytest.raises(MeasurementError):
        model.figure(figures, "logic")


def test_garbled_phase_file_fails(tmp_path):
    path = tmp_path / "phase.txt"
    path.write_text("unspread 0.0\nspread 0.1\nspread\n")
    with pytest.raises(MeasurementError):
        model.read_phases(path)


# LOGIC BENCH VERDICTS

@pytest.mark.parametrize("script, passed", [
    ("echo 'verdict = pass'", True),
    ("echo 'verdict = pass'; exit 3", False),
    ("echo 'verdict = fail'; exit 3", False),
    ("echo 'check locks pass'", False),
    ("echo 'verdict = pass'; echo 'verdict = pass'", False),
    ("exit 0", False),
])
def test_case_passes_only_on_one_passing_verdict(tmp_path, script, passed):
    from benches.sscg import logic_bench
    fake = tmp_path / "fake_model"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    assert logic_bench.run_case(fake, "cold_16", tmp_path)[0] is passed


def test_servo_threshold_sits_between_codes(tmp_path):
    from benches.sscg import logic_bench
    path, options = logic_bench.case_parameters("servo_middle", tmp_path)
    found = values(path)
    per_code = float(found["triangle_fraction_per_code"][0])
    threshold = float(found["triangle_threshold_fraction"][0])
    code = options["target_code"]
    # The comparator's offset moves both thresholds the same way, so the depth sees the threshold alone
    strobed = lambda depth: depth * per_code / 2 * logic_bench.STROBE_FRACTION
    assert strobed(code) < threshold < strobed(code + 1)


@pytest.mark.parametrize("shift, codes", [(2.2, (36, 32, 34)), (-2.2, (32, 36, 34)), (0.0, (34, 34, 34)),
                                          (6.3, (40, 28, 34))])
def test_threshold_codes_part_with_the_shift(shift, codes):
    from benches.sscg import logic_bench
    per_code = 2.8e-4
    peak = per_code / 2 * logic_bench.STROBE_FRACTION
    assert logic_bench.threshold_codes(34.5 * peak, shift * peak, per_code) == codes


def test_threshold_codes_follow_the_code_size():
    from benches.sscg import logic_bench
    peak = 2.8e-4 / 2 * logic_bench.STROBE_FRACTION
    assert logic_bench.threshold_codes(34.5 * peak, 2.2 * peak, 5.6e-4) == (18, 16, 17)


@pytest.mark.parametrize("threshold, shift, per_code", [(0.0, 0.0, 2.8e-4), (-4.8e-3, 0.0, 2.8e-4),
                                                        (4.8e-3, 4.8e-3, 2.8e-4), (4.8e-3, -5e-3, 2.8e-4),
                                                        (4.8e-3, 0.0, 0.0), (math.nan, 0.0, 2.8e-4),
                                                        (4.8e-3, math.nan, 2.8e-4), (4.8e-3, 0.0, math.nan)])
def test_threshold_codes_fail_on_impossible_values(threshold, shift, per_code):
    from benches.sscg import logic_bench
    with pytest.raises(MeasurementError):
        logic_bench.threshold_codes(threshold, shift, per_code)


@pytest.mark.parametrize("case, millivolts", [("servo_offset_low", -3.4), ("servo_offset_high", 5.2),
                                              ("servo_offset_wide", -14.2)])
def test_offset_cases_shift_both_thresholds_by_their_millivolts(tmp_path, case, millivolts):
    from benches.sscg import logic_bench
    path, options = logic_bench.case_parameters(case, tmp_path)
    found, nominal = values(path), values()
    threshold = float(found["triangle_threshold_fraction"][0])
    assert threshold == float(nominal["triangle_threshold_fraction"][0])
    shift = float(found["triangle_comparator_offset_fraction"][0])
    assert shift == pytest.approx(millivolts / 75.2 * threshold, rel=1e-5)
    per_code = float(found["triangle_fraction_per_code"][0])
    upper, lower, code = logic_bench.threshold_codes(threshold, shift, per_code)
    assert (upper > lower) == (millivolts > 0)
    assert options == {"name": "servo", "target_code": code}


@pytest.fixture(scope="session")
def full_binary(tmp_path_factory):
    """The model with the Verilated logic."""
    folder = tmp_path_factory.mktemp("model_full")
    result = subprocess.run(["make", "-C", str(model.MODEL_SOURCE), f"BUILD={folder}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "sscg_model"


def servo_depths(binary, tmp_path, offset_share, code=32):
    """Lowest and highest depth of the servo case with the comparator's offset a share of the threshold."""
    per_code = float(values()["triangle_fraction_per_code"][0])
    threshold = (code + 0.5) * per_code / 2 * (1 - 4 / 768)

    def change(line):
        if line.startswith("triangle_threshold_fraction"):
            return f"triangle_threshold_fraction = {threshold:.6e}"
        if line.startswith("triangle_comparator_offset_fraction"):
            return f"triangle_comparator_offset_fraction = {offset_share * threshold:.6e}"
        return line
    path = rewritten(tmp_path, change)
    result = model_run(binary, "case", "--parameters", path, "--name", "servo", "--target-code", code)
    found = dict(re.findall(r"^(depth_low|depth_high) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"depth_low", "depth_high"}, result.stdout + result.stderr
    return int(found["depth_low"]), int(found["depth_high"])


def test_comparator_offset_moves_both_thresholds_the_same_way(full_binary, tmp_path):
    # An offset of 4% of the threshold either way leaves the depth within one code of its target. Moving both
    # thresholds outward instead would put the two signs about three codes apart.
    up = servo_depths(full_binary, tmp_path, 0.04)
    down = servo_depths(full_binary, tmp_path, -0.04)
    assert 31 <= min(up + down) and max(up + down) <= 33
    assert abs(sum(up) - sum(down)) <= 2


def test_rewrite_fails_on_a_missing_name(tmp_path):
    from benches.sscg import logic_bench
    with pytest.raises(MeasurementError):
        logic_bench.rewrite(CASE, tmp_path / "copy.txt", {"no_such_name": lambda value: value})


def test_no_band_case_keeps_every_band_under_800_mhz(tmp_path):
    from benches.sscg import logic_bench
    path, options = logic_bench.case_parameters("no_band", tmp_path)
    found = values(path)
    fastest = max(float(f) for band in range(32) for f in found[f"vco_band_{band}_hz"])
    assert fastest == pytest.approx(0.9 * 800e6, rel=1e-6)
    assert options == {"name": "no_band"}


# SPREAD WANDER

@pytest.mark.parametrize("errors", [[0.1e-9, -12e-9, 5e-9], [5e-9, -12e-9, 0.1e-9], [-0.1e-9, 12e-9, -5e-9]])
def test_wander_is_the_largest_error_of_either_sign(errors):
    assert model.wander_cycles(errors) == pytest.approx(0.3)


def test_wander_fails_on_a_missing_error_or_no_errors():
    with pytest.raises(MeasurementError):
        model.wander_cycles([1e-9, float("nan")])
    with pytest.raises(MeasurementError):
        model.wander_cycles([])


PERIOD = model.DETECTOR_PERIOD


@pytest.mark.parametrize("sign", [1, -1])
def test_pairing_by_count_reads_errors_past_half_a_cycle(sign):
    # The error ramps to 0.7 of a cycle and back; pairing by nearness would read 0.3 the other way.
    errors = sign * PERIOD * np.array([0.0, 0.2, 0.45, 0.7, 0.45, 0.1])
    reference = 1e-6 + PERIOD * np.arange(errors.size)
    paired = model.paired_errors(reference, reference + errors)
    assert paired == pytest.approx(errors, abs=1e-15)
    assert model.wander_cycles(paired) == pytest.approx(0.7)


def test_pairing_starts_at_the_nearest_edge_and_counts_a_slip():
    reference = PERIOD * np.arange(1, 6)
    feedback = np.concatenate([[0.02 * PERIOD], reference[:2] + 0.1 * PERIOD, reference[3:] + 0.1 * PERIOD])
    # One feedback edge is missing after the second cycle, so the later errors grow by a whole cycle.
    paired = model.paired_errors(reference, feedback)
    assert paired[:2] / PERIOD == pytest.approx([0.1, 0.1])
    assert paired[2] / PERIOD == pytest.approx(1.1)


def test_pairing_allows_one_trailing_edge_and_no_more():
    reference = PERIOD * np.arange(1, 7)
    assert model.paired_errors(reference, reference[:-1] + 1e-9).size == 5
    with pytest.raises(MeasurementError):
        model.paired_errors(reference, reference[:-2] + 1e-9)


def test_pairing_fails_without_a_first_edge_near_or_without_edges():
    reference = PERIOD * np.arange(1, 4)
    with pytest.raises(MeasurementError):
        model.paired_errors(reference, reference + 0.6 * PERIOD)
    with pytest.raises(MeasurementError):
        model.paired_errors([], reference)
    with pytest.raises(MeasurementError):
        model.paired_errors(reference, [])


def test_edge_file_reads_and_garbled_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("reference 1e-6\nreference 1.04e-6\nfeedback 1.001e-6\n")
    reference, feedback = model.read_edges(path)
    assert list(reference) == [1e-6, 1.04e-6] and list(feedback) == [1.001e-6]
    for garbled in ("reference 1e-6\nfeedback\n", "reference 1e-6\nrise 1e-6\n", "reference x\n"):
        path.write_text(garbled)
        with pytest.raises(MeasurementError):
            model.read_edges(path)


def test_a_case_failing_only_on_a_listed_check_is_a_listed_miss(monkeypatch):
    from benches.sscg import logic_bench
    monkeypatch.setattr(logic_bench, "LISTED_MISSES",
                        {("reference_step", "ring follows the stepped reference"): "overshoot at lock"})
    output = ("check locks again in the wide gear                     pass\n"
              "check ring follows the stepped reference               FAIL\nverdict = fail\n")
    assert logic_bench.failing_checks(output) == ["ring follows the stepped reference"]
    assert logic_bench.listed_miss("reference_step", output)
    assert not logic_bench.listed_miss("cold_16", output)
    other = output.replace("locks again in the wide gear                     pass",
                           "locks again in the wide gear                     FAIL")
    assert not logic_bench.listed_miss("reference_step", other)
    assert not logic_bench.listed_miss("reference_step", output.replace("verdict = fail\n", ""))


# PEAK REDUCTION AT THE BENCH'S SPREAD

def spread_run(binary, tmp_path, *options):
    phase, edges = tmp_path / "phase.txt", tmp_path / "edges.txt"
    return model_run(binary, "spread", "--parameters", CASE, "--ratio", 16, "--parity", 0, "--periods", 8,
                     "--phase-file", phase, "--edge-file", edges, *options), phase


def frequency_swing_pct(phase):
    """Peak-to-peak frequency of the recorded spread at 400 MHz, from the phase at each reference edge, averaged
    over 64 edges; the loop's own response moves it by under 1% of the spread."""
    _, spread = model.read_phases(phase)
    frequency = np.convolve(np.diff(spread) / 20e-9, np.ones(64) / 64, mode="valid")
    return 100 * (frequency.max() - frequency.min()) / 400e6


@pytest.mark.parametrize("spreads", [(0.70, 0.95), (0.95, 0.70)])
def test_given_spread_sets_the_model_spread_at_400_mhz(full_binary, tmp_path, spreads):
    for spread in spreads:
        result, phase = spread_run(full_binary, tmp_path, "--spread-pct", spread)
        assert result.returncode == 0, result.stderr
        figures, _ = model.parse(result.stdout)
        assert model.figure(figures, "spread_pct") == pytest.approx(spread, rel=1e-4)
        assert frequency_swing_pct(phase) == pytest.approx(spread, rel=0.02)


def test_model_spread_without_a_given_one_is_its_own(full_binary, tmp_path):
    result, phase = spread_run(full_binary, tmp_path)
    assert result.returncode == 0, result.stderr
    figures, _ = model.parse(result.stdout)
    gain = float(values()["ring_gain"][0])
    assert model.figure(figures, "modulation_gain") == pytest.approx(gain, rel=1e-5)
    assert frequency_swing_pct(phase) == pytest.approx(model.figure(figures, "spread_pct"), rel=0.02)


@pytest.mark.parametrize("spread", ["0.9x", "-0.5", "0", "nan"])
def test_garbled_given_spread_fails(full_binary, tmp_path, spread):
    result, _ = spread_run(full_binary, tmp_path, "--spread-pct", spread)
    assert result.returncode != 0


def test_failed_spread_measurement_fails_the_peak_reduction(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "run", lambda *arguments, **options: calls.append(options))

    def failed():
        raise MeasurementError("the band search found no band")
    for source in (failed, lambda: float("nan"), lambda: -0.9, lambda: None):
        with pytest.raises(MeasurementError):
            model.spread_peak_reduction("model", CASE, tmp_path, source)
    assert not calls


def test_peak_reduction_fails_where_the_model_misses_the_given_spread(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run", lambda *arguments, **options: ({"spread_pct": 0.85}, []))
    with pytest.raises(MeasurementError):
        model.spread_peak_reduction("model", CASE, tmp_path, lambda: 0.894)


def test_peak_reduction_takes_the_given_spread(full_binary, tmp_path):
    narrow = model.spread_peak_reduction(full_binary, CASE, tmp_path, lambda: 0.70)
    wide = model.spread_peak_reduction(full_binary, CASE, tmp_path, lambda: 0.95)
    assert narrow[0] == 0.70 and narrow[3] == pytest.approx(0.70, rel=1e-4)
    # Wider spread, lower peaks: about 10 log10 of the spread ratio in a band, less for the Gaussian receiver
    assert 0.8 < (wide[1] - narrow[1]) / (10 * math.log10(0.95 / 0.70)) < 1.3
    assert wide[2] > narrow[2]


# POINT

def point_corner(tmp_path, title, name="tt", temp=125.0, vdd=1.8, header_temp=None):
    header = tmp_path / "header.spice"
    header.write_text(f"{title}\n.param MC_MM_SWITCH=0\n.temp {temp if header_temp is None else header_temp:g}\n"
                      f".param vdd={vdd}\n")
    return spice.Corner(name=name, vdd=vdd, temp=temp, header=header, netlist=header, folder=tmp_path)


CORNERS = [{"name": "tt", "temp": 27, "vdd": 1.8}, {"name": "ss", "temp": 125, "vdd": 1.71},
           {"name": "ff", "temp": -40, "vdd": 1.89}]
ROWS = [{"figure": "model.cold_lock_us"}, {"figure": "model.relock_us", "at": {"temp": 125}},
        {"figure": "model.peak_reduction_db", "corners": ["ss"]}, {"figure": "osc.spread_400_pct"},
        {"figure": "model.spread_wander_cycles", "at": {"temp": [-40, 125]}}]


def test_point_reads_the_header_title_and_its_conditions(tmp_path):
    hot = point_corner(tmp_path, "* tt temp=125")
    assert model.point_changes(hot.header, hot) == {"temp": 125.0}
    plain = point_corner(tmp_path, "* tt", temp=27)
    assert model.point_changes(plain.header, plain) == {}


@pytest.mark.parametrize("title, header_temp", [("* ff temp=125", None), ("tt temp=125", None), ("", None),
                                                ("* tt temp=hot", None), ("* tt temp", None),
                                                ("* tt temp=125 temp=125", None), ("* tt temp=125", 27)])
def test_point_fails_on_a_garbled_or_foreign_header(tmp_path, title, header_temp):
    corner = point_corner(tmp_path, title, header_temp=header_temp)
    with pytest.raises(MeasurementError):
        model.point_changes(corner.header, corner)


def test_rows_at_a_condition_are_judged_there_and_the_others_at_the_plain_corner(tmp_path):
    tt = point_corner(tmp_path, "* tt", temp=27)
    assert model.judged_figures(CORNERS, ROWS, tt, {}) == {"cold_lock_us"}
    hot = point_corner(tmp_path, "* tt temp=125")
    assert model.judged_figures(CORNERS, ROWS, hot, {"temp": 125.0}) == {"relock_us", "spread_wander_cycles"}
    cold = point_corner(tmp_path, "* tt temp=-40", temp=-40)
    assert model.judged_figures(CORNERS, ROWS, cold, {"temp": -40.0}) == {"spread_wander_cycles"}
    ss = point_corner(tmp_path, "* ss", name="ss", temp=125, vdd=1.71)
    assert model.judged_figures(CORNERS, ROWS, ss, {}) == {"cold_lock_us", "peak_reduction_db"}
    assert model.judged_figures(CORNERS, ROWS, ss, {"temp": 125.0}) == {"relock_us", "spread_wander_cycles"}


def test_project_rows_judge_relock_alone_at_125_c(tmp_path):
    corners, rows = model.specification()
    for name, temp, vdd in (("tt", 27, 1.8), ("ss", 125, 1.71), ("ff", -40, 1.89)):
        plain = point_corner(tmp_path, f"* {name}", name=name, temp=temp, vdd=vdd)
        assert "relock_us" not in model.judged_figures(corners, rows, plain, {})
        assert "cold_lock_us" in model.judged_figures(corners, rows, plain, {})
        hot = point_corner(tmp_path, f"* {name} temp=125", name=name, temp=125, vdd=vdd)
        assert model.judged_figures(corners, rows, hot, {"temp": 125.0}) == {"relock_us"}


def test_a_point_that_no_row_names_measures_every_figure_of_its_corner(tmp_path):
    hot = point_corner(tmp_path, "* ss temp=85", name="ss", temp=85, vdd=1.71)
    assert model.judged_figures(CORNERS, ROWS, hot, {"temp": 85.0}) == \
        {"cold_lock_us", "relock_us", "peak_reduction_db", "spread_wander_cycles"}
    low = point_corner(tmp_path, "* tt vdd=1.7 temp=125", vdd=1.7)
    assert model.judged_figures(CORNERS, ROWS, low, {"vdd": 1.7, "temp": 125.0}) == \
        {"cold_lock_us", "relock_us", "spread_wander_cycles"}


@pytest.mark.parametrize("name, temp, vdd, changes", [("tt", 125, 1.8, {}), ("tt", 27, 1.71, {}),
                                                      ("tt", 27, 1.8, {"temp": 125.0}), ("sf", 27, 1.8, {}),
                                                      ("tt", 125, 1.8, {"vdd": 1.7, "temp": 125.0})])
def test_a_point_that_the_environment_contradicts_fails(tmp_path, name, temp, vdd, changes):
    corner = point_corner(tmp_path, "* " + name, name=name, temp=temp, vdd=vdd)
    with pytest.raises(MeasurementError):
        model.judged_figures(CORNERS, ROWS, corner, changes)


def test_a_row_on_a_figure_the_bench_does_not_print_or_no_row_fails(tmp_path):
    corner = point_corner(tmp_path, "* tt", temp=27)
    with pytest.raises(MeasurementError):
        model.judged_figures(CORNERS, ROWS + [{"figure": "model.lock_margin_us"}], corner, {})
    with pytest.raises(MeasurementError):
        model.judged_figures(CORNERS, [{"figure": "osc.spread_400_pct"}], corner, {})


def test_garbled_configuration_fails(tmp_path):
    for text in ("include = [", 'include = "missing.toml"'):
        path = tmp_path / "config.toml"
        path.write_text(text + "\n")
        with pytest.raises(MeasurementError):
            model.specification(path)


# BUILD

def test_build_takes_the_made_binary_only_while_it_is_up_to_date(tmp_path, monkeypatch):
    source = tmp_path / "model"
    subprocess.run(["cp", "-r", str(model.MODEL_SOURCE), str(source)], check=True)
    subprocess.run(["rm", "-rf", str(source / "build")], check=True)
    monkeypatch.setattr(model, "MODEL_SOURCE", source)
    assert model.build(tmp_path / "first", analog=True) == tmp_path / "first" / "sscg_model_analog"
    made = subprocess.run(["make", "-C", str(source), "analog"], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert model.build(tmp_path / "second", analog=True) == source / "build" / "sscg_model_analog"
    newer = source / "loop.cpp"
    newer.write_text(newer.read_text() + "\n")
    assert model.build(tmp_path / "third", analog=True) == tmp_path / "third" / "sscg_model_analog"
