# Trim procedure tests

import importlib.util
import pathlib

import numpy as np
import pytest

from gamma import trim
from gamma.trim import TrimError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TOLERANCE = 3e-3


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_generator()
GRID = cases.GRID_HZ


def chip(f0_mid_hz, offset=0.0, log=None):
    # f0 follows the trim factor, plus an optional offset the trim law does not know
    scale = f0_mid_hz / (trim.factor(trim.MID_CODE) + offset)

    def measure(code):
        if log is not None:
            log.append(code)
        return GRID, cases.bandpass(GRID, scale * (trim.factor(code) + offset))

    measure.f0 = lambda code: scale * (trim.factor(code) + offset)
    return measure


def best_code(measure, target=trim.TARGET_HZ):
    return min(trim.CODES, key=lambda code: abs(measure.f0(code) - target))


# Committed cases

def test_cases_match_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(cases, "HERE", tmp_path)
    cases.main()
    for name in [*cases.BANDPASS_F0_HZ, *cases.GARBLED, cases.BOM_CASE[0]]:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


@pytest.mark.parametrize("name, f0", sorted(cases.BANDPASS_F0_HZ.items()))
def test_f0_recovered(name, f0):
    estimate = trim.estimate_f0(*trim.read_sweep(CASES / name))
    assert estimate.f0_hz == pytest.approx(f0, rel=TOLERANCE)
    assert estimate.phase_f0_hz == pytest.approx(f0, rel=TOLERANCE)
    assert estimate.q == pytest.approx(cases.Q, rel=TOLERANCE)
    assert estimate.gain == pytest.approx(1.0, rel=TOLERANCE)


def test_f0_between_grid_points():
    # A peak pick would return the grid point at 50 Hz for both of these
    below = trim.estimate_f0(*trim.read_sweep(CASES / "bandpass_49p87.csv"))
    above = trim.estimate_f0(*trim.read_sweep(CASES / "bandpass_50p13.csv"))
    assert below.f0_hz < 50.0 < above.f0_hz
    assert above.f0_hz - below.f0_hz == pytest.approx(0.26, rel=0.01)


@pytest.mark.parametrize("f0", sorted(cases.BANDPASS_F0_HZ.values()))
def test_factor_of_two_is_caught(f0):
    for wrong in (2 * f0, f0 / 2):
        estimate = trim.estimate_f0(GRID, cases.bandpass(GRID, wrong))
        assert estimate.f0_hz == pytest.approx(wrong, rel=TOLERANCE)
        assert estimate.f0_hz != pytest.approx(f0, rel=0.03)


@pytest.mark.parametrize("f0", sorted(cases.BANDPASS_F0_HZ.values()))
def test_inverted_response_is_caught(f0):
    response = cases.bandpass(GRID, f0)
    with pytest.raises(TrimError, match="phase"):
        trim.estimate_f0(GRID, -response)
    with pytest.raises(TrimError, match="phase"):
        trim.estimate_f0(GRID, np.conj(response))


def test_gain_and_q_known_answer():
    estimate = trim.estimate_f0(GRID, cases.bandpass(GRID, 44.0, q=1.7, gain=3.0))
    assert estimate.f0_hz == pytest.approx(44.0, rel=1e-6)
    assert estimate.q == pytest.approx(1.7, rel=1e-6)
    assert estimate.gain == pytest.approx(3.0, rel=1e-6)


def test_noisy_sweep_still_recovered():
    generator = np.random.default_rng(7)
    response = cases.bandpass(GRID, 50.13)
    noise = 0.01 * (generator.standard_normal(GRID.size) + 1j * generator.standard_normal(GRID.size))
    estimate = trim.estimate_f0(GRID, response * (1 + noise))
    assert estimate.f0_hz == pytest.approx(50.13, rel=TOLERANCE)


def test_extra_pole_fails_the_residual():
    response = cases.bandpass(GRID, 50.0) / (1 + 1j * GRID / 500.0)
    with pytest.raises(TrimError, match="residual"):
        trim.estimate_f0(GRID, response)


# Garbled and missing sweeps

GARBLED_FAULTS = {
    "garbled_nan.csv": "non-finite",
    "garbled_unsorted.csv": "strictly increasing",
    "garbled_short.csv": "10 points",
    "garbled_lowpass.csv": "no peak",
    "garbled_header_only.csv": "no data",
    "garbled_text.csv": "not numeric",
    "garbled_image.png": "garbled_image.png is not a text sweep",
    "garbled_nul.csv": "garbled_nul.csv is not a text sweep",
}


def test_every_garbled_case_is_listed():
    assert sorted(GARBLED_FAULTS) == sorted(cases.GARBLED)


@pytest.mark.parametrize("name, fault", sorted(GARBLED_FAULTS.items()))
def test_garbled_sweep_raises(name, fault):
    with pytest.raises(TrimError, match=fault):
        trim.estimate_f0(*trim.read_sweep(CASES / name))


def test_byte_order_mark_is_accepted():
    name, f0 = cases.BOM_CASE
    assert (CASES / name).read_bytes().startswith(b"\xef\xbb\xbf")
    freq, response = trim.read_sweep(CASES / name)
    plain_freq, plain_response = trim.read_sweep(CASES / "bandpass_50p13.csv")
    assert freq.tolist() == plain_freq.tolist() and response.tolist() == plain_response.tolist()
    assert trim.estimate_f0(freq, response).f0_hz == pytest.approx(f0, rel=TOLERANCE)


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(TrimError, match="no sweep"):
        trim.read_sweep(tmp_path / "absent.csv")


def test_mismatched_arrays_raise():
    with pytest.raises(TrimError):
        trim.estimate_f0(GRID, cases.bandpass(GRID, 50.0)[:-1])


# Trim law

def test_factor_law():
    assert trim.factor(0) == pytest.approx(54 * 0.009023)
    assert trim.factor(64) == pytest.approx(118 * 0.009023)
    assert trim.factor(127) == pytest.approx(181 * 0.009023)

    # Both ends against mid-code, as the trim-law bench prints them
    assert trim.factor(0) / trim.factor(64) == pytest.approx(0.4576, abs=1e-4)
    assert trim.factor(127) / trim.factor(64) == pytest.approx(1.5339, abs=1e-4)

    # One code is at most 1/54 of the current at its own code
    steps = [(trim.factor(code + 1) - trim.factor(code)) / trim.factor(code) for code in range(127)]
    assert max(steps) == pytest.approx(1 / 54) and max(steps) < 0.02
    for code in (-1, 128):
        with pytest.raises(TrimError):
            trim.factor(code)


@pytest.mark.parametrize("f0, expected", [(50.0, 64), (0.73 * 50.0, 108), (1.46 * 50.0, 27)])
def test_code_for_known_answers(f0, expected):
    assert trim.code_for(f0, 64) == expected


@pytest.mark.parametrize("f0", [22.0, 120.0, 0.0, float("nan")])
def test_code_for_out_of_range_raises(f0):
    with pytest.raises(TrimError):
        trim.code_for(f0, 64)


@pytest.mark.parametrize("ratio", [0.73, 1.46])
def test_trim_lands_within_three_percent(ratio):
    log = []
    measure = chip(ratio * trim.TARGET_HZ, log=log)
    result = trim.trim(measure)
    print(f"ratio {ratio}: code {result.code}, f0 {result.f0_mid_hz:.3f} -> {result.f0_trimmed_hz:.3f} Hz")
    assert log[0] == trim.MID_CODE
    assert result.f0_mid_hz == pytest.approx(ratio * trim.TARGET_HZ, rel=TOLERANCE)
    assert abs(result.f0_trimmed_hz / trim.TARGET_HZ - 1) < 0.03
    assert result.code == best_code(measure)


@pytest.mark.parametrize("ratio", [0.6, 2.5])
def test_trim_out_of_range_raises(ratio):
    with pytest.raises(TrimError, match="outside 0 to 127"):
        trim.trim(chip(ratio * trim.TARGET_HZ))


@pytest.mark.parametrize("offset, first, expected", [(-0.05, 80, 79), (0.05, 80, 81)])
def test_trim_takes_the_better_neighbour(offset, first, expected):
    # The first guess lands one code off, high in one case and low in the other
    measure = chip(44.0, offset=offset)
    assert trim.code_for(measure.f0(64), 64) == first
    result = trim.trim(measure)
    assert result.code == expected == best_code(measure)
    assert abs(result.f0_trimmed_hz - 50) < abs(measure.f0(first) - 50)


def test_trim_keeps_a_code_when_the_neighbour_is_worse():
    # An offset the law does not know makes each code move f0 by more than the law's step. The law's first
    # guess is code 65.29, so code 65 is taken, and 50 Hz lies at code 64.68 on the chip: code 65 misses by
    # 1.5 times the neighbour threshold, so code 64 is measured, and it is farther off by 0.37 of a code
    log = []
    measure = chip(49.46, offset=-0.5, log=log)
    result = trim.trim(measure)
    assert log == [64, 65, 64]
    assert result.code == 65 == best_code(measure)


def test_trim_skips_the_neighbour_close_to_the_target():
    # Code 108 lands 0.22 of a step from 50 Hz, so the neighbour cannot be closer and is not measured
    log = []
    measure = chip(36.47, log=log)
    result = trim.trim(measure)
    assert log == [64, 108]
    assert result.code == 108 == best_code(measure)


def test_trim_moves_at_most_one_step():
    # The law puts 40 Hz at mid-code exactly on the tie between codes 93 and 94, so the last bits of the
    # fitted f0 pick the first code. Either way the best code (85) lies farther off, and the trim moves
    # one step down from the code it took, never more.
    log = []
    measure = chip(40.0, offset=-0.3, log=log)
    result = trim.trim(measure)
    first = log[1]
    assert first in (93, 94)
    assert best_code(measure) == 85
    assert log == [64, first, first - 1]
    assert result.code == first - 1


def test_trim_rejects_a_garbled_measurement():
    def measure(code):
        return trim.read_sweep(CASES / "garbled_nan.csv")

    with pytest.raises(TrimError, match="non-finite"):
        trim.trim(measure)
