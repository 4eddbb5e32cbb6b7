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


def device_totals(spectra):
    """Output noise density of each device, from ngspice's per-generator noise vectors.

    A device's total is the vector whose name starts every one of its generators' names
    (onoise_n.x1.xp1.nsg13_lv_pmos and onoise_n.x1.xp1.nsg13_lv_pmos_flicker, say).
    """
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]

    # Collect every head of a name that ends before an underscore or a space, in one pass over the names,
    # since the channel's spectrum holds thousands of generators
    heads = {name[:index] for name in names for index, char in enumerate(name) if char in "_ "}
    totals = {name[len("onoise_"):]: spectra[name] for name in names if name in heads}
    if not totals:
        raise NoiseError("no device noise in the spectrum (was .noise run with a summary?)")
    return totals


def generator_power(spectra, freq, pattern, start=1.0, stop=100.0):
    """Output noise power of the generators whose names hold the pattern, over the band."""
    chosen = [name for name in spectra if pattern in name]
    if not chosen:
        raise NoiseError(f"no noise generator named like '{pattern}'")
    return sum(integrated_rms(freq, spectra[name], start, stop) ** 2 for name in chosen)


def ranked(spectra, freq, start=1.0, stop=100.0):
    """Devices by their share of the output noise power over the band, largest first."""
    totals = device_totals(spectra)
    power = {device: integrated_rms(freq, density, start, stop) ** 2 for device, density in totals.items()}
    whole = sum(power.values())
    if not whole > 0:
        raise NoiseError("devices make no noise over the band")
    return sorted(((device, value / whole) for device, value in power.items()), key=lambda item: -item[1])
