import numpy as np
import pytest

from benches.sscg import loop, spice


def test_fit_of_a_known_tuning_curve():
    # f = 800 MHz + 380 MHz/V (v - 0.73) + 100 MHz/V^2 (v - 0.73)^2
    curve = lambda v: 800e6 + 380e6 * (v - 0.73) + 100e6 * (v - 0.73) ** 2
    points = [(v, curve(v)) for v in (0.63, 0.83, 0.75, 1.1)]
    f0, gain, curvature = loop.settled_frequency_fit(points, 0.73)
    assert f0 == pytest.approx(800e6, rel=1e-9)
    assert gain == pytest.approx(380e6, rel=1e-6)
    assert curvature == pytest.approx(100e6, rel=1e-4)


def test_fit_uses_the_nearest_points():
    points = [(0.5, 1.0), (0.72, 800e6 - 0.01 * 380e6), (0.73, 800e6), (0.74, 800e6 + 0.01 * 380e6), (1.2, 5e9)]
    f0, gain, _ = loop.settled_frequency_fit(points, 0.73)
    assert gain == pytest.approx(380e6, rel=1e-6) and f0 == pytest.approx(800e6, rel=1e-9)


def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Corner(name="ss", vdd=1.71, temp=125, header=header, netlist=netlist, folder=tmp_path)


def test_corner_moved_to_another_temperature_and_supply(tmp_path):
    moved = corner(tmp_path, "* ss\n.include models.spice\n.temp 125\n.param vdd=1.71\n").at(-40, 1.89)
    text = moved.header.read_text()
    assert ".temp -40" in text and ".param vdd=1.89" in text
    assert ".temp 125" not in text and "vdd=1.71" not in text
    assert ".include models.spice" in text and moved.vdd == 1.89 and moved.temp == -40


def test_corner_without_a_temperature_line_fails(tmp_path):
    with pytest.raises(SystemExit):
        corner(tmp_path, "* ss\n.param vdd=1.71\n").at(-40, 1.89)


def test_reference_shift_moves_only_later_edges():
    text = loop.sequence(200e-9, 0.3e-9)
    assert "1.000000e-08" in text and "9.030000e-08" in text and "9.000000e-08 " not in text


def test_late_feedback_corrected_upwards():
    assert loop.correction_right_sign(np.array([1.0e-9, 0.6e-9, 0.2e-9]), 0.5e-3)


def test_late_feedback_with_falling_vctrl_is_the_wrong_sign():
    assert not loop.correction_right_sign(np.array([1.0e-9, 0.6e-9, 0.2e-9]), -0.5e-3)


def test_early_feedback_corrected_downwards():
    assert loop.correction_right_sign(np.array([-1.0e-9, -0.4e-9]), -0.2e-3)
    assert not loop.correction_right_sign(np.array([-1.0e-9, -1.4e-9]), -0.2e-3)


def test_growing_error_is_the_wrong_sign():
    assert not loop.correction_right_sign(np.array([1.0e-9, 3.0e-9, 11.0e-9]), 40e-3)


def test_clock_counts_from_a_saved_run():
    step = 5e-12
    time = np.arange(0, 200e-9, step)
    clock = 1.8 * ((time * 800e6) % 1 < 0.5)
    feedback = 1.8 * (((time - 0.3e-9) * 25e6) % 1 < 0.1) * (time > 0.3e-9)
    data = np.column_stack([time, np.zeros_like(time), time, feedback, time, np.zeros_like(time), time, clock])
    counts = loop.clock_counts(loop.spice.Corner("tt", 1.8, 27, None, None, None), data)
    assert counts == [32, 32, 32, 32]
