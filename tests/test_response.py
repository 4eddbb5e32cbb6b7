# Step-response sweep known answers

import numpy as np
import pytest

from gamma import trim
from gamma.response import ResponseError, step_response, sweep_grid


def biquad_step(f0, q, amplitude, step_time, rise, stop, dt=20e-6, offset=2.8e-10):
    """Band-pass output for a ramped step, integrated from the state equations."""
    w0 = 2 * np.pi * f0
    time = np.arange(0, stop, dt / 4)
    x1 = x2 = 0.0
    out = np.empty_like(time)
    for k, t in enumerate(time):
        u = amplitude * np.clip((t - step_time) / rise, 0, 1)
        # x1 is the band-pass output, x2 the low-pass state
        dx1 = w0 / q * (u - x1) - w0 * x2
        dx2 = w0 * x1
        x1 += dx1 * dt / 4
        x2 += dx2 * dt / 4
        out[k] = offset + x1
    return time, out


@pytest.mark.parametrize("f0", [36.3, 50.13, 71.2])
def test_f0_recovered(f0):
    time, out = biquad_step(f0, 2.0, 2e-11, 0.05, 1e-4, 0.3)
    grid = sweep_grid()
    response = step_response(time, out, 0.05, 1e-4, 2e-11, 0.24, grid)
    estimate = trim.estimate_f0(grid, response)
    assert estimate.f0_hz == pytest.approx(f0, rel=3e-3)
    assert estimate.q == pytest.approx(2.0, rel=0.02)
    assert estimate.gain == pytest.approx(1.0, rel=0.02)


def test_falling_step_gives_the_same_response():
    time, out = biquad_step(50.0, 2.0, -2e-11, 0.05, 1e-4, 0.3)
    grid = sweep_grid()
    response = step_response(time, out, 0.05, 1e-4, -2e-11, 0.24, grid)
    assert trim.estimate_f0(grid, response).f0_hz == pytest.approx(50.0, rel=3e-3)


def test_wrong_step_sign_is_caught():
    time, out = biquad_step(50.0, 2.0, 2e-11, 0.05, 1e-4, 0.3)
    grid = sweep_grid()
    response = step_response(time, out, 0.05, 1e-4, -2e-11, 0.24, grid)
    with pytest.raises(trim.TrimError):
        trim.estimate_f0(grid, response)


def test_factor_of_two_is_seen():
    time, out = biquad_step(25.0, 2.0, 2e-11, 0.05, 1e-4, 0.4)
    grid = sweep_grid()
    response = step_response(time, out, 0.05, 1e-4, 2e-11, 0.34, grid)
    assert trim.estimate_f0(grid, response).f0_hz == pytest.approx(25.0, rel=3e-3)


def test_short_record_fails():
    time, out = biquad_step(50.0, 2.0, 2e-11, 0.05, 1e-4, 0.2)
    with pytest.raises(ResponseError):
        step_response(time, out, 0.05, 1e-4, 2e-11, 0.24, sweep_grid())


def test_nan_fails():
    time, out = biquad_step(50.0, 2.0, 2e-11, 0.05, 1e-4, 0.3)
    out[500] = np.nan
    with pytest.raises(ResponseError):
        step_response(time, out, 0.05, 1e-4, 2e-11, 0.24, sweep_grid())


def test_zero_step_fails():
    time, out = biquad_step(50.0, 2.0, 2e-11, 0.05, 1e-4, 0.3)
    with pytest.raises(ResponseError):
        step_response(time, out, 0.05, 1e-4, 0.0, 0.24, sweep_grid())


@pytest.mark.parametrize("f0", [36.3, 71.2])
def test_window_keeps_the_peak(f0):
    time, out = biquad_step(f0, 2.0, 2e-11, 0.05, 1e-4, 0.3)
    grid = sweep_grid(10.0, 320.0, 60)
    response = step_response(time, out, 0.05, 1e-4, 2e-11, 0.24, grid)
    window, part = trim.sweep_window(grid, response)
    assert window[0] >= 0.6 * f0 * 0.98 and window[-1] <= 1.7 * f0 * 1.02
    assert trim.estimate_f0(window, part).f0_hz == pytest.approx(f0, rel=3e-3)
