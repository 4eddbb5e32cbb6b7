# Input-referred noise of the band-pass

import math

import numpy as np

from gamma.measure import check_record


class NoiseError(Exception):
    pass


def integrated_rms(freq, density, start, stop):
    """rms of a noise density (per root hertz) integrated over start to stop, trapezoids in linear frequency."""
    freq, density = check_record(freq, density, NoiseError)
    if np.any(density < 0):
        raise NoiseError("noise density is negative")
    if not 0 < start < stop:
        raise NoiseError(f"band {start!r} to {stop!r} Hz is empty")
    if freq[0] > start * (1 + 1e-9) or freq[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"spectrum {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {start:g} to {stop:g} Hz")
    keep = (freq >= start * (1 - 1e-9)) & (freq <= stop * (1 + 1e-9))
    power = density[keep] ** 2
    band = freq[keep]
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


def input_referred_rms(freq, density, peak_gain, start=1.0, stop=100.0):
    """Output noise over the band, referred to the input by the band-pass's peak gain."""
    if not (math.isfinite(peak_gain) and peak_gain > 0):
        raise NoiseError(f"peak gain {peak_gain!r} is not a positive number")
    return integrated_rms(freq, density, start, stop) / peak_gain


def peak_gain(freq, response):
    """Largest magnitude of a complex sweep, which must lie inside it."""
    freq, magnitude = check_record(freq, np.abs(np.asarray(response, dtype=complex)), NoiseError, minimum=3)
    index = int(np.argmax(magnitude))
    if index in (0, freq.size - 1):
        raise NoiseError(f"sweep peaks at its edge ({freq[index]:.4g} Hz)")
    return float(magnitude[index])
