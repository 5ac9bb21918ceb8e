import math

import numpy as np
import pytest

from benches.sscg import spectrum
from benches.sscg.measure import MeasurementError

RATE = 50e6

# Bessel functions of the first kind at 5, J_0 to J_8
BESSEL_5 = [-0.1775968, -0.3275791, 0.0465651, 0.3648312, 0.3912324, 0.2611405, 0.1310488, 0.0533764, 0.0184052]


def fm_tone(index, period_samples, periods=4):
    time = np.arange(period_samples * periods) / RATE
    return np.exp(1j * index * np.sin(2 * np.pi * RATE / period_samples * time))


def triangle_phase(peak_to_peak, carrier=400e6, periods=8):
    """Phase in cycles of a carrier swept by an ideal centred triangle at 32.55 kHz."""
    k = np.arange(spectrum.MODULATION_SAMPLES * periods)
    x = (k % spectrum.MODULATION_SAMPLES) / spectrum.MODULATION_SAMPLES
    shape = np.where(x < 0.25, 4 * x, np.where(x < 0.75, 2 - 4 * x, 4 * x - 4))
    return np.cumsum(carrier * peak_to_peak / 2 * shape) / RATE


# KNOWN ANSWERS

def test_carrier_reads_one():
    carrier = spectrum.baseband(np.zeros(2 * spectrum.MODULATION_SAMPLES))
    assert spectrum.band_peak(carrier) == pytest.approx(1, rel=1e-12)
    assert spectrum.gaussian_peak(carrier) == pytest.approx(1, rel=1e-12)


def test_fm_tone_with_one_line_a_band():
    # Lines 200 kHz apart: a 120 kHz band holds one, and the largest is J_4(5)^2
    tone = fm_tone(5, 250)
    expected = BESSEL_5[4] ** 2
    assert spectrum.band_peak(tone, period_samples=250) == pytest.approx(expected, rel=1e-4)
    assert spectrum.gaussian_peak(tone, period_samples=250) == pytest.approx(expected, rel=2e-3)


def test_fm_tone_with_three_lines_a_band():
    # Lines 50 kHz apart: a 120 kHz band holds three, and the largest sum is J_3^2 + J_4^2 + J_5^2
    tone = fm_tone(5, 1000)
    expected = BESSEL_5[3] ** 2 + BESSEL_5[4] ** 2 + BESSEL_5[5] ** 2
    assert spectrum.band_peak(tone, period_samples=1000) == pytest.approx(expected, rel=1e-4)
    assert spectrum.reduction_db(1.0, spectrum.band_peak(tone, period_samples=1000)) == pytest.approx(
        -10 * math.log10(expected), abs=0.01)


def test_gaussian_reading_adds_lines_inside_the_filter():
    # The peak detector adds the amplitudes of lines inside the filter, so it reads more than the band's power
    tone = fm_tone(5, 1000)
    assert spectrum.gaussian_peak(tone, period_samples=1000) > 1.5 * spectrum.band_peak(tone, period_samples=1000)


def test_ideal_triangle_at_the_design_centre():
    # 0.88% and 0.70% peak to peak at 400 MHz give 12.3 dB and 11.4 dB in a 120 kHz band
    for peak_to_peak, expected in ((0.0088, 12.3), (0.0070, 11.4)):
        swept = spectrum.baseband(triangle_phase(peak_to_peak))
        assert spectrum.reduction_db(1.0, spectrum.band_peak(swept)) == pytest.approx(expected, abs=0.1)


# WORST BAND IN EITHER ORDER

@pytest.mark.parametrize("order", [1, -1])
def test_largest_line_wins_on_either_side(order):
    time = np.arange(4 * spectrum.MODULATION_SAMPLES) / RATE
    line = 20 * RATE / spectrum.MODULATION_SAMPLES
    signal = 0.8 * np.exp(2j * np.pi * order * line * time) + 0.3 * np.exp(-2j * np.pi * order * line * time)
    assert spectrum.band_peak(signal) == pytest.approx(0.64, rel=1e-9)
    assert spectrum.gaussian_peak(signal) == pytest.approx(0.64, rel=1e-6)


# BAD INPUT

def test_partial_period_fails():
    with pytest.raises(MeasurementError):
        spectrum.band_peak(np.ones(spectrum.MODULATION_SAMPLES + 1, dtype=complex))
    with pytest.raises(MeasurementError):
        spectrum.gaussian_peak(np.ones(100, dtype=complex))


def test_garbled_phase_fails():
    phase = np.zeros(spectrum.MODULATION_SAMPLES)
    phase[7] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.baseband(phase)
    with pytest.raises(MeasurementError):
        spectrum.baseband([])


def test_reduction_needs_positive_readings():
    with pytest.raises(MeasurementError):
        spectrum.reduction_db(1.0, 0.0)
    with pytest.raises(MeasurementError):
        spectrum.reduction_db(float("nan"), 0.1)
    assert spectrum.reduction_db(1.0, 0.1) == pytest.approx(10.0)
