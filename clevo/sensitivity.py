"""Inner eye height, Q and the sensitivity estimate of a range.

The noise at the channel output is the transistors' own, from the .noise run of the
model bench at outp - outn (noise_channel_RANGE.txt).
The estimate is the peak-to-peak photocurrent at which the model's inner eye height,
divided by twice that rms, reaches Q_TARGET.
"""

import math
from pathlib import Path

import numpy as np

from clevo.waveform import WaveformError, complex_vector, read_wrdata, vector

# bit-error ratio 1e-12
Q_TARGET = 7.03

# the transistors' .noise sweep at the outputs runs from 100 kHz to 30 GHz
BAND = (1e5, 2e10)


class SensitivityError(ValueError):
    """An input that gives no estimate."""


def _positive(name, number):
    if not (math.isfinite(number) and number > 0):
        raise SensitivityError(f"{name} must be positive and finite, got {number}")


def q_factor(height, sigma):
    """Inner eye height over twice the rms noise."""
    _positive("sigma", sigma)
    if not math.isfinite(height):
        raise SensitivityError(f"eye height must be finite, got {height}")
    return height / (2 * sigma)


def amplitude_for_q(height, amplitude, sigma, q=Q_TARGET):
    """Peak-to-peak current at which a linear channel's eye reaches q.

    height is the inner eye height of a run at amplitude, and scales with it.
    """
    _positive("sigma", sigma)
    _positive("amplitude", amplitude)
    if not (math.isfinite(height) and height > 0):
        raise SensitivityError(f"the eye is closed (inner height {height * 1e3:.4g} mV), so no amplitude reaches Q")
    return amplitude * 2 * q * sigma / height


def _log_interp(grid, frequency, values, name):
    if np.any(values <= 0):
        raise SensitivityError(f"{name} has a value that is not positive")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def band_rms(frequency, density, band=BAND, points=4000):
    """rms of a noise density over band, from the trapezoid rule on a geometric grid."""
    low, high = band
    if not 0 < low < high:
        raise SensitivityError(f"bad band: {low:.4g} Hz to {high:.4g} Hz")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SensitivityError(f"the noise density covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"not the band {low:.4g} Hz to {high:.4g} Hz")
    grid = np.geomspace(low, high, points)
    return math.sqrt(np.trapezoid(_log_interp(grid, frequency, density, "the noise density") ** 2, grid))


def input_equivalent(sigma, transfer):
    """The output rms referred to the input through the channel's low-frequency gain (A)."""
    gain = abs(transfer[0])
    _positive("the channel's low-frequency gain", gain)
    return sigma / gain


def read_transistors(folder, range_name):
    """Frequency and output noise density at outp - outn, and the channel's ac transfer, of one range."""
    folder = Path(folder)
    try:
        path = folder / f"noise_channel_{range_name}.txt"
        noise = read_wrdata(path)
        noise_frequency = vector(noise, "frequency", path)
        onoise = vector(noise, "onoise_spectrum", path)
        path = folder / f"ac_{range_name}.txt"
        ac = read_wrdata(path)
        channel = complex_vector(ac, "channel", path)
    except WaveformError as error:
        raise SensitivityError(str(error)) from None
    return noise_frequency, onoise, channel
