# Behavioural model parameters

import math

import numpy as np

from gamma.measure import check_record

BOLTZMANN_OVER_Q = 8.617333e-5

# A fit whose residual exceeds this share of the fitted span is not the block's law. The low-pass also
# carries the poles of its followers beyond its own two, which leave up to 3% of its peak unexplained at
# fast_hot, so its fit is held to 5%.
MAX_RESIDUAL = 0.02
MAX_LOWPASS_RESIDUAL = 0.05


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    if not (math.isfinite(temp_c) and -273.15 < temp_c):
        raise FitError(f"temperature {temp_c!r} C is not physical")
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def slope_factor(i0, f0_hz, c1, c2, temp_c):
    """n from f0 = I0 / (2 pi n UT sqrt(C1 C2))."""
    for name, value in (("I0", i0), ("f0", f0_hz), ("C1", c1), ("C2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} = {value!r} is not a positive number")
    return i0 / (2 * math.pi * thermal_voltage(temp_c) * f0_hz * math.sqrt(c1 * c2))


def _residual(values, fitted):
    span = float(np.max(values) - np.min(values))
    if not span > 0:
        raise FitError("the record does not move, so it has no law to fit")
    return float(np.max(np.abs(values - fitted))) / span


def fit_square(x, current):
    """Square law current = (x + offset_x)^2 / i_sq + offset_sq, by least squares.

    Returns i_sq, offset_x and offset_sq.
    """
    x, current = check_record(x, current, FitError, minimum=5)
    if not (np.min(x) < 0 < np.max(x)):
        raise FitError("the sweep must cross zero input from both sides")
    coefficients = np.polyfit(x, current, 2)
    curvature, linear, constant = (float(value) for value in coefficients)
    if not curvature > 0:
        raise FitError(f"the squarer curves the wrong way (x^2 coefficient {curvature:.4g})")
    residual = _residual(current, np.polyval(coefficients, x))
    if residual > MAX_RESIDUAL:
        raise FitError(f"square-law fit misses by {100 * residual:.2f} % of the span")
    i_sq = 1.0 / curvature
    offset_x = linear * i_sq / 2
    return i_sq, offset_x, constant - offset_x ** 2 / i_sq


def fit_line(x, y):
    """Gain and offset of y = gain x + offset, by least squares."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x, kind="stable") if x.ndim == 1 else None
    if order is None or x.shape != y.shape:
        raise FitError("input and output must be 1-D records of equal length")
    x, y = check_record(x[order], y[order], FitError, minimum=3)
    coefficients = np.polyfit(x, y, 1)
    residual = _residual(y, np.polyval(coefficients, x))
    if residual > MAX_RESIDUAL:
        raise FitError(f"straight-line fit misses by {100 * residual:.2f} % of the span")
    return float(coefficients[0]), float(coefficients[1])


def fit_lowpass(freq, response):
    """DC gain, corner and Q of H = G / (1 - (f/fc)^2 + j f / (fc Q))."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 5:
        raise FitError("frequency and response must be 1-D records of equal length, five points at least")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise FitError("the response holds a zero or a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError("sweep frequencies are not positive and strictly increasing")

    # Solve H (1 + alpha j f - beta f^2) = G for G, alpha and beta. Sanathanan-Koerner passes reweight
    # by the last denominator so that the equation error tracks the response error.
    weight = np.ones(freq.size)
    for _ in range(6):
        columns = np.column_stack([np.ones_like(response), -1j * freq * response, freq ** 2 * response]) * weight[:, None]
        target = response * weight
        matrix = np.vstack([columns.real, columns.imag])
        (gain, alpha, beta), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = 1 + 1j * alpha * freq - beta * freq ** 2
        weight = 1.0 / np.abs(denominator)
    if not (gain > 0 and alpha > 0 and beta > 0):
        raise FitError(f"the response is not a second-order low-pass (G {gain:.3g}, alpha {alpha:.3g}, beta {beta:.3g})")
    corner = 1.0 / math.sqrt(beta)
    q = math.sqrt(beta) / alpha
    fitted = gain / (1 - (freq / corner) ** 2 + 1j * freq / (corner * q))
    residual = float(np.max(np.abs(fitted - response)) / np.max(np.abs(response)))
    if residual > MAX_LOWPASS_RESIDUAL:
        raise FitError(f"low-pass fit misses by {100 * residual:.2f} % of its peak")
    return gain, corner, q


def fit_input_noise(freq, output_density, transfer):
    """White and 1/f input noise, white + flicker / f in A^2/Hz, whose output through the transfer matches.

    The output power density S_out(f) = (white + flicker / f) |H(f)|^2 is fitted by least squares in
    power, so the band where the output noise lives sets the shape, and both parts are then scaled so that
    the output noise power over the record's band equals the transistors'.
    """
    freq, output_density = check_record(freq, output_density, FitError, minimum=5)
    transfer = np.abs(np.asarray(transfer, dtype=complex))
    if transfer.shape != freq.shape or not np.all(np.isfinite(transfer)) or np.any(transfer <= 0):
        raise FitError("the transfer must be a finite, nonzero record on the same frequencies")
    if np.any(output_density < 0) or freq[0] <= 0:
        raise FitError("noise density or frequency is negative")
    gain_power = transfer ** 2
    columns = np.column_stack([gain_power, gain_power / freq])
    target = output_density ** 2
    scale = np.max(np.abs(columns), axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, target, rcond=None)
    white, flicker = solution / scale

    # A negative part means the spectrum holds no such part: refit with the other alone
    if white < 0 or flicker < 0:
        keep = 1 if white < 0 else 0
        column = columns[:, keep]
        value = float(column @ target / (column @ column))
        white, flicker = (0.0, value) if keep == 1 else (value, 0.0)
    if not (white >= 0 and flicker >= 0 and white + flicker > 0):
        raise FitError("no positive input noise fits the output spectrum")

    # Match the integrated output power
    fitted = (white + flicker / freq) * gain_power
    scale = np.trapezoid(target, freq) / np.trapezoid(fitted, freq)
    return float(white * scale), float(flicker * scale)


def dynamic_range_db(peak, noise_rms):
    for name, value in (("peak", peak), ("noise", noise_rms)):
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{name} = {value!r} is not a positive number")
    return 20 * math.log10(peak / noise_rms)


def error_pct(model, transistors):
    """Difference of two settled outputs as a percent of the transistors', as a magnitude."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not math.isfinite(value):
            raise FitError(f"{name} output {value!r} is not finite")
    if not transistors > 0:
        raise FitError(f"transistor output {transistors!r} is not a positive settled output")
    return 100 * abs(model - transistors) / transistors


def model_card(name, parameters):
    """A .model card for the compiled Verilog-A module, every value checked finite."""
    words = []
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"model parameter {key} = {value!r} is not finite")
        words.append(f"{key}={value:.9g}")
    return f".model {name} gamma_channel " + " ".join(words)
