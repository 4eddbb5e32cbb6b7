# Harmonic distortion known answers

import numpy as np
import pytest

from gamma.spectrum import SpectrumError, harmonics, thd_percent


def tone(third=0.0, second=0.0, periods=12, offset=3e-10):
    time = np.linspace(0, periods / 50.0, periods * 400 + 1)
    phase = 2 * np.pi * 50.0 * time
    return time, offset + 1e-10 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))


def test_one_percent_third():
    time, signal = tone(third=0.01)
    assert thd_percent(time, signal, 50.0, 10) == pytest.approx(1.0, rel=1e-3)


def test_second_and_third_add_in_power():
    time, signal = tone(third=0.03, second=0.04)
    assert thd_percent(time, signal, 50.0, 10) == pytest.approx(5.0, rel=1e-3)


def test_fundamental_amplitude():
    time, signal = tone()
    assert harmonics(time, signal, 50.0, 10)[0] == pytest.approx(1e-10, rel=1e-4)


def test_factor_of_two_in_harmonic_is_seen():
    time, small = tone(third=0.01)
    time, large = tone(third=0.02)
    assert thd_percent(time, large, 50.0, 10) == pytest.approx(2 * thd_percent(time, small, 50.0, 10), rel=1e-3)


def test_short_record_fails():
    time, signal = tone(periods=5)
    with pytest.raises(SpectrumError):
        thd_percent(time, signal, 50.0, 10)


def test_nan_fails():
    time, signal = tone(third=0.01)
    signal[100] = np.nan
    with pytest.raises(SpectrumError):
        thd_percent(time, signal, 50.0, 10)


def test_silent_record_fails():
    time, signal = tone()
    with pytest.raises(SpectrumError):
        thd_percent(time, np.full_like(signal, 3e-10), 50.0, 10)
