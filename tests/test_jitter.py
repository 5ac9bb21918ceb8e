import math

import numpy as np
import pytest

from benches.sscg import jitter
from benches.sscg.measure import MeasurementError

PERIOD = 1.25e-9
Q_MAX = 50e-15


def known_gamma(x):
    return 0.1 + 0.6 * math.sin(2 * math.pi * x) + 0.2 * math.cos(4 * math.pi * x)


def kicked_edges(kicks, gamma, offsets=(0.0, 0.3, 0.6, 0.1)):
    """Edges of four signals of one ring, each kick delaying every later edge by -Gamma q / q_max T / 2 pi,
    Gamma taken at the kick's place after the shifted clk edge (the last offset)."""
    shift, steps = 0.0, []
    for kick in sorted(kicks, key=lambda kick: kick["time"]):
        x = ((kick["time"] - shift) / PERIOD - offsets[3]) % 1.0
        shift += -gamma(x) * kick["charge"] / Q_MAX * PERIOD / (2 * math.pi)
        steps.append((kick["time"], shift))
    cycles = int(kicks[-1]["time"] / PERIOD) + 6
    lists = {}
    for name, offset in zip(jitter.SIGNALS, offsets):
        edges = []
        for n in range(cycles):
            nominal = (n + offset) * PERIOD
            earlier = [total for time, total in steps if time < nominal]
            edges.append(nominal + (earlier[-1] if earlier else 0.0))
        lists[name] = np.array(edges)
    return lists


def planned_kicks():
    return jitter.plan_kicks(4 * PERIOD, PERIOD, per_node=8, spacing=5, charge=1e-15, doubled=(0, 4))


# IMPULSE SENSITIVITY

def test_isf_gives_back_the_known_gamma_with_its_sign():
    kicks = planned_kicks()
    responses = jitter.sensitivity(jitter.kick_responses(kicked_edges(kicks, known_gamma), kicks, PERIOD), PERIOD)
    for response in responses:
        expected = known_gamma(response["x"])
        assert response["h"] * Q_MAX == pytest.approx(expected, abs=1e-6, rel=0)
    rising = max(responses, key=lambda response: known_gamma(response["x"]))
    assert rising["h"] > 0 and rising["delay"] < 0


def test_isf_positions_follow_the_reference_edge():
    kicks = planned_kicks()
    responses = jitter.kick_responses(kicked_edges(kicks, lambda x: 0.0), kicks, PERIOD)
    for response in responses:
        assert response["x"] == pytest.approx((response["time"] / PERIOD - 0.1) % 1.0, abs=1e-9, rel=0)
    assert len({round(response["x"], 6) for response in responses if response["node"] == 1}) == 8


def test_linearity_check_passes_a_linear_ring_and_fails_a_doubled_response():
    kicks = planned_kicks()
    responses = jitter.sensitivity(jitter.kick_responses(kicked_edges(kicks, known_gamma), kicks, PERIOD), PERIOD)
    assert jitter.linearity(responses) < 0.02
    for response in responses:
        if response["charge"] != jitter.KICK_CHARGE:
            response["h"] *= 2
    with pytest.raises(MeasurementError):
        jitter.linearity(responses)


def test_settling_check_passes_a_settled_ring_and_fails_a_moving_one():
    kicks = planned_kicks()
    responses = jitter.kick_responses(kicked_edges(kicks, known_gamma), kicks, PERIOD)
    assert jitter.settling(responses) < 1e-6
    responses[3]["early"] = responses[3]["delay"] + 0.2 * max(abs(r["delay"]) for r in responses)
    with pytest.raises(MeasurementError):
        jitter.settling(responses)


def test_kick_without_edges_after_it_fails():
    with pytest.raises(MeasurementError):
        jitter.kick_shift(np.arange(10) * PERIOD, 8.5 * PERIOD, PERIOD)


def test_periodic_interpolation_wraps_and_rejects_bad_positions():
    grid = np.array([0.0, 0.95])
    values = jitter.periodic_interpolation([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], grid)
    assert values == pytest.approx([2.0, 2.5])
    with pytest.raises(MeasurementError):
        jitter.periodic_interpolation([0.1, 1.2], [1.0, 2.0], grid)


# PHASE NOISE OF A RING DEVICE

def test_white_ring_device_adds_h_squared_times_its_noise():
    points = [{"x": i / 4, "gains": [1.0, 1.0, 1.0, 1.0]} for i in range(4)]
    grid = jitter.cycle_grid(400)
    h = np.array([np.full(grid.size, 2.0), np.zeros(grid.size), np.zeros(grid.size)])
    frequency = np.array([1e5, 1e6, 1e7])
    table = np.zeros((2, 4, 4, 3))
    table[0, 0] = 3e-24
    route, values = jitter.frequency_noise(table, h, points, grid, frequency)
    assert route == "ring"
    assert values[0] / 3e-24 == pytest.approx([4] * 3)
    assert np.all(values[1] == 0)


def test_control_device_adds_over_ports_before_squaring():
    points = [{"x": i / 4, "gains": [1.0, 1.0, 1.0, 1.0]} for i in range(4)]
    grid = jitter.cycle_grid(400)
    h = np.ones((3, grid.size))
    frequency = np.array([1e5, 1e6, 1e7])
    table = np.zeros((2, 4, 4, 3))
    table[0, :3] = 1e-24
    route, values = jitter.frequency_noise(table, h, points, grid, frequency)
    assert route == "control"
    assert values[0] / 1e-24 == pytest.approx([9] * 3)


def test_copy_route_uses_the_gain_ratio():
    points = [{"x": i / 4, "gains": [0, 0, 0, -2e-6]} for i in range(4)]
    table = np.zeros((2, 4, 4, 2))
    table[0, 3] = 1e-24
    carried = jitter.copy_route(table, points, 4e8)
    assert carried[0] / ((2 * math.pi * 4e8 / 2e-6) ** 2 * 1e-24) == pytest.approx([1, 1])


# PERIOD JITTER

def test_jitter_of_two_white_sources_and_their_sum():
    frequency = np.geomspace(1e3, 1e9, 13)
    first, second = 4e3 / frequency ** 2, 1e3 / frequency ** 2
    carrier = 1 / PERIOD
    one = jitter.period_jitter(frequency, first, carrier)
    two = jitter.period_jitter(frequency, second, carrier)
    both = jitter.period_jitter(frequency, first + second, carrier)
    assert one / math.sqrt(4e3 * PERIOD ** 3 / 2) == pytest.approx(1, rel=0.01)
    assert two / math.sqrt(1e3 * PERIOD ** 3 / 2) == pytest.approx(1, rel=0.01)
    assert both / math.hypot(one, two) == pytest.approx(1, rel=1e-3)
    assert one / two == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("frequency, spectrum", [
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, -1e-6, 1e-12])),
    (np.array([1e3, 1e6, 1e9]), np.array([1.0, np.nan, 1e-12])),
    (np.array([1e3, 1e9, 1e6]), np.array([1.0, 1e-6, 1e-12])),
    (np.array([1e3, 1e6]), np.array([1.0, 1e-6, 1e-12])),
    (np.array([1e3]), np.array([1.0])),
])
def test_garbled_spectrum_fails(frequency, spectrum):
    with pytest.raises(MeasurementError):
        jitter.period_jitter(frequency, spectrum, 1 / PERIOD)


# NOISE FILES

def raw_file(path, names, table, binary=b"Binary:\n"):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\n").encode() + binary + table.astype("<f8").tobytes())


def test_raw_file_gives_each_device_thermal_and_flicker(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise_r.xvi.r1", "onoise_r.xvi.r1_thermal", "onoise_spectrum"]
    table = np.array([[1e3, 0, 5e-24, 4e-24, 1e-24, 2e-24, 2e-24, 7e-24],
                      [1e6, 0, 1.004e-24, 4e-27, 1e-24, 2e-24, 2e-24, 3.004e-24]])
    raw_file(tmp_path / "noise.raw", names, table)
    frequency, spectra = jitter.device_spectra(jitter.read_raw(tmp_path / "noise.raw"))
    assert frequency == pytest.approx([1e3, 1e6])
    thermal, flicker = spectra["m.xosc.xm1.msky130_fd_pr__nfet_01v8"]
    assert thermal / 1e-24 == pytest.approx([1, 1]) and flicker / 1e-24 == pytest.approx([4, 4e-3])
    assert spectra["r.xvi.r1"][0] / 1e-24 == pytest.approx([2, 2])
    assert jitter.device_class("m.xosc.xm1.msky130_fd_pr__nfet_01v8") == "nfet_01v8"
    assert jitter.device_class("r.xvi.r1") == "resistor"


def test_truncated_or_unbalanced_raw_file_fails(tmp_path):
    names = ["frequency", "onoise.m.xm1.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]
    table = np.array([[1e3, 1e-24, 1e-24], [1e6, 1e-24, 1e-24]])
    raw_file(tmp_path / "short.raw", names, table)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(MeasurementError):
        jitter.read_raw(tmp_path / "short.raw")
    raw_file(tmp_path / "unbalanced.raw", names, np.array([[1e3, 1e-24, 2e-24], [1e6, 1e-24, 2e-24]]))
    with pytest.raises(MeasurementError):
        jitter.device_spectra(jitter.read_raw(tmp_path / "unbalanced.raw"))
    with pytest.raises(MeasurementError):
        jitter.read_raw(tmp_path / "missing.raw")
    raw_file(tmp_path / "negative.raw", names, np.array([[1e3, -1e-24, -1e-24], [1e6, 1e-24, 1e-24]]))
    with pytest.raises(MeasurementError):
        jitter.device_spectra(jitter.read_raw(tmp_path / "negative.raw"))


def test_noise_tables_need_every_file(tmp_path):
    log = "\n".join(f"noise {index} port {port} file noise_{index}_{port}.raw"
                    for index in range(2) for port in (1, 2, 3, 4) if (index, port) != (1, 4))
    with pytest.raises(MeasurementError):
        jitter.noise_tables(log, tmp_path, points=2)


def test_bias_points_reject_a_failed_measure():
    time = np.linspace(0, 1e-9, 11)
    data = np.column_stack([time, np.full(11, 0.9)] * 3 + [time, np.linspace(0, 1.8, 11)])
    lines = ["point 0 time 0 phase1 0.9 phase2 0.9 phase3 0.9", "point 1 time 1e-10 phase1 -1 phase2 0.9 phase3 0.9"]
    for i in range(2):
        for shift in range(2):
            lines.append(f"held {i} shift {shift} vctrl {0.7 + shift * 5e-3} phase1 0.9 phase2 0.9 phase3 0.9 "
                         f"copy 0.6 current1 1e-5 current2 {1e-5 + shift * 1e-8} current3 1e-5 current4 0")
    with pytest.raises(MeasurementError):
        jitter.bias_points("\n".join(lines), data, 1.8, points=2)
    lines[1] = "point 1 time 1e-10 phase1 0.9 phase2 0.9 phase3 0.9"
    points = jitter.bias_points("\n".join(lines), data, 1.8, points=2)
    assert [point["x"] for point in points] == [0, 0.5]
    assert points[0]["gains"][1] / 1e-6 == pytest.approx(2)
    with pytest.raises(MeasurementError):
        jitter.bias_points("\n".join(lines[:-1]), data, 1.8, points=2)


def test_missing_cells_names_each_absent_subcircuit():
    netlist = ".subckt bias a b\n.ends\n.SUBCKT oscillator a\n.ends\n"
    assert jitter.missing_cells(netlist) == ["vi_converter", "output_buffer"]
    assert jitter.missing_cells("") == list(jitter.CELLS)


def test_cycle_of_bias_points_must_follow_the_reference_and_span_a_period():
    assert jitter.check_cycle("cycle 0 start 2e-08 end 3e-08", 1.9e-8, 1.25e-9) == 2e-8
    with pytest.raises(MeasurementError):
        jitter.check_cycle("cycle 0 start -1 end -1", 1.9e-8, 1.25e-9)
    with pytest.raises(MeasurementError):
        jitter.check_cycle("cycle 0 start 2e-08 end 4e-08", 1.9e-8, 1.25e-9)
    with pytest.raises(MeasurementError):
        jitter.check_cycle("", 1.9e-8, 1.25e-9)


def test_gain_ratio_catches_a_scale_error_either_way():
    assert jitter.checked_gain_ratio(2 * math.pi * 3.3e8, 3e8) == pytest.approx(1.1)
    with pytest.raises(MeasurementError):
        jitter.checked_gain_ratio(2 * 2 * math.pi * 3e8, 3e8)
    with pytest.raises(MeasurementError):
        jitter.checked_gain_ratio(0.5 * 2 * math.pi * 3e8, 3e8)
    with pytest.raises(MeasurementError):
        jitter.checked_gain_ratio(2 * math.pi * 3e8, -3e8)
