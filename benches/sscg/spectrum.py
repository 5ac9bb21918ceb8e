import math

import numpy as np

from .measure import MeasurementError

REFERENCE_RATE = 50e6
MODULATION_SAMPLES = 1536
BAND = 120e3


def baseband(residual_phase):
    """The fundamental's complex envelope from the ring's phase in cycles, its carrier taken out."""
    phase = np.asarray(residual_phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0:
        raise MeasurementError("phase must be a non-empty 1-d array")
    if not np.all(np.isfinite(phase)):
        raise MeasurementError("phase holds a value that is not a number")
    return np.exp(2j * np.pi * phase)


def lines(signal, sample_rate=REFERENCE_RATE, period_samples=MODULATION_SAMPLES):
    """Frequencies and powers of the spectrum of whole modulation periods, ascending in frequency.

    The powers are those of the signal's mean-square value, so a carrier of unit amplitude reads 1.
    """
    signal = np.asarray(signal)
    if signal.ndim != 1 or signal.size == 0:
        raise MeasurementError("signal must be a non-empty 1-d array")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds a value that is not a number")
    if period_samples <= 0 or signal.size % period_samples:
        raise MeasurementError(f"{signal.size} samples are not whole periods of {period_samples}")
    spectrum = np.fft.fftshift(np.fft.fft(signal)) / signal.size
    frequencies = np.fft.fftshift(np.fft.fftfreq(signal.size, 1 / sample_rate))
    return frequencies, np.abs(spectrum) ** 2


def band_peak(signal, sample_rate=REFERENCE_RATE, period_samples=MODULATION_SAMPLES, band=BAND):
    """Largest power that any band of the given width holds."""
    frequencies, powers = lines(signal, sample_rate, period_samples)
    spacing = sample_rate / powers.size
    # A band of width B holds at most ceil(B / spacing) bins
    width = min(int(math.ceil(band / spacing - 1e-9)), powers.size)
    wrapped = np.concatenate([powers, powers[:width - 1]])
    sums = np.convolve(wrapped, np.ones(width), mode="valid")
    return float(np.max(sums))


def gaussian_peak(signal, sample_rate=REFERENCE_RATE, period_samples=MODULATION_SAMPLES, band=BAND, steps=20,
                  reach=3.0):
    """Reading of a receiver with a Gaussian filter of the given -6 dB bandwidth and a peak detector,
    tuned in steps of band/steps over the whole spectrum and then more finely around the largest; a unit carrier
    reads 1.

    The filter's output is built from the bins within reach bandwidths of its centre (its response there
    is below 1e-10) and shifted down to zero frequency, which leaves the envelope that the detector reads.
    """
    frequencies, powers = lines(signal, sample_rate, period_samples)
    spectrum = np.fft.fftshift(np.fft.fft(np.asarray(signal))) / powers.size
    spacing = sample_rate / powers.size
    half_width = int(math.ceil(reach * band / spacing))
    points = 1 << int(math.ceil(math.log2(8 * (2 * half_width + 1))))
    occupied = frequencies[powers > 1e-9 * powers.max()]
    step = band / steps
    centres = step * np.arange(math.floor((occupied.min() - band) / step), math.ceil((occupied.max() + band) / step) + 1)

    def reading(centre):
        nearest = int(np.argmin(np.abs(frequencies - centre)))
        first, last = max(nearest - half_width, 0), min(nearest + half_width + 1, powers.size)
        offsets = np.arange(first, last) - nearest
        response = np.exp(-math.log(2) * (2 * (frequencies[first:last] - centre) / band) ** 2)
        shifted = np.zeros(points, dtype=complex)
        shifted[offsets % points] = spectrum[first:last] * response
        return float(np.max(np.abs(np.fft.ifft(shifted) * points) ** 2))

    # Coarse tuning, then steps a tenth as long around the best centre
    readings = [reading(centre) for centre in centres]
    best = int(np.argmax(readings))
    fine = centres[best] + step / 10 * np.arange(-10, 11)
    return max(readings[best], max(reading(centre) for centre in fine))


def reduction_db(unspread, spread):
    """Peak reduction in dB from the two readings, unspread over spread."""
    if not (unspread > 0 and spread > 0 and math.isfinite(unspread) and math.isfinite(spread)):
        raise MeasurementError("peak reduction needs two positive readings")
    return 10 * math.log10(unspread / spread)
