# Model parameter fits

import math

import numpy as np
import pytest

from gamma import model
from gamma.model import FitError

SWEEP = np.linspace(-120e-12, 120e-12, 25)


def test_slope_factor_known_answer():
    # 283 pA over 2 pi 25.85 mV 50 Hz sqrt(56p 14p) is n = 1.243
    print("slope factor from f0")
    n = model.slope_factor(283e-12, 50.0, 56e-12, 14e-12, 27.0)
    expected = 283e-12 / (2 * math.pi * 8.617333e-5 * 300.15 * 50.0 * 28e-12)
    assert n == pytest.approx(expected, rel=1e-9)
    assert model.slope_factor(283e-12, 100.0, 56e-12, 14e-12, 27.0) == pytest.approx(n / 2)


def test_slope_factor_refuses_a_zero_frequency():
    with pytest.raises(FitError, match="f0"):
        model.slope_factor(283e-12, 0.0, 56e-12, 14e-12, 27.0)


def test_square_law_known_answer():
    print("square law with offsets")
    current = (SWEEP + 2e-12) ** 2 / 307e-12 + 0.5e-12
    i_sq, offset_x, offset_sq = model.fit_square(SWEEP, current)
    assert i_sq == pytest.approx(307e-12, rel=1e-6)
    assert offset_x == pytest.approx(2e-12, rel=1e-6)
    assert offset_sq == pytest.approx(0.5e-12, rel=1e-6)


def test_square_law_sees_a_factor_of_two_and_a_sign():
    current = SWEEP ** 2 / 307e-12
    assert model.fit_square(SWEEP, 2 * current)[0] == pytest.approx(153.5e-12, rel=1e-6)
    assert model.fit_square(SWEEP, (SWEEP - 3e-12) ** 2 / 307e-12)[1] == pytest.approx(-3e-12, rel=1e-6)
    with pytest.raises(FitError, match="wrong way"):
        model.fit_square(SWEEP, -current)


def test_square_law_refuses_a_clipped_curve():
    current = np.minimum(SWEEP ** 2 / 307e-12, 10e-12)
    with pytest.raises(FitError, match="misses"):
        model.fit_square(SWEEP, current)


def test_square_law_needs_both_sides():
    with pytest.raises(FitError, match="both sides"):
        model.fit_square(SWEEP[SWEEP >= 0], SWEEP[SWEEP >= 0] ** 2 / 307e-12)


def test_square_law_refuses_garbled_input():
    with pytest.raises(FitError):
        model.fit_square(SWEEP, np.full(SWEEP.size, np.nan))
    with pytest.raises(FitError):
        model.fit_square(SWEEP[:4], SWEEP[:4] ** 2)


def test_line_known_answer_in_either_order():
    print("gain and offset of the low-pass path")
    squarer = np.array([0.0, 10e-12, 5e-12, 40e-12, 20e-12])
    output = 0.944 * squarer + 136.8e-12
    for order in (slice(None), slice(None, None, -1)):
        gain, offset = model.fit_line(squarer[order], output[order])
        assert gain == pytest.approx(0.944, rel=1e-9)
        assert offset == pytest.approx(136.8e-12, rel=1e-9)


def test_line_refuses_a_repeated_input_and_a_bend():
    with pytest.raises(FitError):
        model.fit_line([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    x = np.linspace(0, 1, 11)
    with pytest.raises(FitError, match="misses"):
        model.fit_line(x, np.where(x < 0.5, x, 0.5))


def lowpass(freq, gain, corner, q):
    return gain / (1 - (freq / corner) ** 2 + 1j * freq / (corner * q))


def test_lowpass_known_answer():
    print("low-pass gain, corner and Q")
    freq = np.geomspace(0.2, 20.0, 41)
    gain, corner, q = model.fit_lowpass(freq, lowpass(freq, 0.948, 5.4, 0.707))
    assert gain == pytest.approx(0.948, rel=1e-6)
    assert corner == pytest.approx(5.4, rel=1e-6)
    assert q == pytest.approx(0.707, rel=1e-6)
    assert model.fit_lowpass(freq, lowpass(freq, 0.948, 10.8, 1.414))[1:] == pytest.approx((10.8, 1.414), rel=1e-6)


def test_lowpass_refuses_a_band_pass_and_garbled_input():
    freq = np.geomspace(0.2, 20.0, 41)
    band = (1j * freq / 5.4) / (1 - (freq / 5.4) ** 2 + 1j * freq / (5.4 * 2))
    with pytest.raises(FitError):
        model.fit_lowpass(freq, band)
    with pytest.raises(FitError):
        model.fit_lowpass(freq[::-1], lowpass(freq, 1, 5.4, 0.707))
    with pytest.raises(FitError):
        model.fit_lowpass(freq[:4], lowpass(freq[:4], 1, 5.4, 0.707))


def test_input_noise_known_answer():
    print("white and flicker input noise through a band-pass")
    freq = np.geomspace(1.0, 100.0, 81)
    transfer = 1e9 * (1j * freq / 50 / 2) / (1 - (freq / 50) ** 2 + 1j * freq / (50 * 2))
    density = np.sqrt((1e-27 + 1e-26 / freq) * np.abs(transfer) ** 2)
    white, flicker = model.fit_input_noise(freq, density, transfer)
    assert white == pytest.approx(1e-27, rel=1e-6)
    assert flicker == pytest.approx(1e-26, rel=1e-6)

    # Twice the density is four times the power
    white, flicker = model.fit_input_noise(freq, 2 * density, transfer)
    assert white == pytest.approx(4e-27, rel=1e-6)


def test_input_noise_keeps_the_output_power_of_another_shape():
    # A spectrum that white + 1/f cannot follow still gives the same output noise over the band
    freq = np.geomspace(1.0, 100.0, 81)
    transfer = 1e9 * (1j * freq / 50 / 2) / (1 - (freq / 50) ** 2 + 1j * freq / (50 * 2))
    density = np.sqrt((1e-27 + 1e-29 * freq) * np.abs(transfer) ** 2)
    white, flicker = model.fit_input_noise(freq, density, transfer)
    fitted = (white + flicker / freq) * np.abs(transfer) ** 2
    assert np.trapezoid(fitted, freq) == pytest.approx(np.trapezoid(density ** 2, freq), rel=1e-9)


def test_input_noise_refuses_garbled_input():
    freq = np.geomspace(1.0, 100.0, 81)
    with pytest.raises(FitError):
        model.fit_input_noise(freq, np.ones(freq.size), np.zeros(freq.size))
    with pytest.raises(FitError):
        model.fit_input_noise(freq, -np.ones(freq.size), np.ones(freq.size))


def test_dynamic_range_and_error():
    print("dynamic range and model error")
    assert model.dynamic_range_db(100e-12, 1e-12) == pytest.approx(40.0)
    assert model.dynamic_range_db(100e-12, 2e-12) == pytest.approx(40.0 - 20 * math.log10(2))
    assert model.error_pct(16.0, 17.8) == pytest.approx(100 * 1.8 / 17.8)
    assert model.error_pct(17.8, 16.0) == pytest.approx(100 * 1.8 / 16.0)
    with pytest.raises(FitError):
        model.error_pct(16.0, 0.0)
    with pytest.raises(FitError):
        model.dynamic_range_db(100e-12, float("nan"))


def test_model_card_refuses_a_non_finite_value():
    assert model.model_card("m", {"i0": 283e-12}) == ".model m gamma_channel i0=2.83e-10"
    with pytest.raises(FitError, match="i_sq"):
        model.model_card("m", {"i_sq": float("inf")})
