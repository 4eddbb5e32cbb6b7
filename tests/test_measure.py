# Settled output tests

import math

import numpy as np
import pytest

from gamma import measure
from gamma.measure import MeasurementError

TONE_HZ = 50.0


def record(level, amplitude, periods=12.3, points_per_period=997, tone_hz=TONE_HZ, settle=None):
    # Nonuniform time steps, as a transient run returns them
    count = int(periods * points_per_period)
    uniform = np.linspace(0.0, periods / tone_hz, count)
    time = uniform + 0.3 * (uniform[1] - uniform[0]) * np.sin(uniform * 977.0) ** 2
    time[0], time[-1] = uniform[0], uniform[-1]
    current = level + amplitude * np.sin(2 * math.pi * tone_hz * time + 0.4)
    if settle is not None:
        current = current + settle(time)
    return time, current


def test_constant_plus_sine_is_exact():
    time, current = record(2.0e-12, 1.5e-12)
    output = measure.settled_output(time, current, TONE_HZ, 0.0)
    assert output == pytest.approx(2.0e-12, rel=1e-6)


def test_zero_output_is_subtracted():
    time, current = record(2.0e-12, 1.5e-12)
    output = measure.settled_output(time, current, TONE_HZ, 0.5e-12)
    assert output == pytest.approx(1.5e-12, rel=1e-6)


def test_factor_of_two_moves_the_output():
    time, current = record(2.0e-12, 1.5e-12)
    single = measure.settled_output(time, current, TONE_HZ, 0.0)
    double = measure.settled_output(time, 2 * current, TONE_HZ, 0.0)
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_rectified_sine_known_answer():
    time, current = record(0.0, 1.0e-12)
    rectified = np.abs(current)
    output = measure.settled_output(time, rectified, TONE_HZ, 0.0)
    assert output == pytest.approx(2e-12 / math.pi, rel=1e-4)
    halved = measure.settled_output(time, 0.5 * rectified, TONE_HZ, 0.0)
    assert halved == pytest.approx(1e-12 / math.pi, rel=1e-4)


def test_settling_at_the_start_is_ignored():
    # A large early transient must not reach the last periods
    time, current = record(2.0e-12, 1.0e-12, settle=lambda t: 100e-12 * np.exp(-t / 0.008))
    output = measure.settled_output(time, current, TONE_HZ, 0.0, periods=4)
    assert output == pytest.approx(2.0e-12, rel=1e-6)
    early = time <= 5.5 / TONE_HZ
    start = measure.settled_output(time[early], current[early], TONE_HZ, 0.0, periods=4)
    assert start > 2.2e-12


def test_last_periods_are_taken_from_the_end():
    # The level steps up after six periods, so only the end holds the settled value
    time, current = record(1.0e-12, 0.5e-12, settle=lambda t: np.where(t > 6 / TONE_HZ, 1.0e-12, 0.0))
    output = measure.settled_output(time, current, TONE_HZ, 0.0, periods=4)
    assert output == pytest.approx(2.0e-12, rel=1e-6)


@pytest.mark.parametrize("zero_output", [2.0e-12, 3.0e-12])
def test_zero_or_negative_output_fails(zero_output):
    time, current = record(2.0e-12, 1.0e-12)
    with pytest.raises(MeasurementError, match="zero or negative"):
        measure.settled_output(time, current, TONE_HZ, zero_output)


def test_short_record_fails():
    time, current = record(2.0e-12, 1.0e-12, periods=3.5)
    with pytest.raises(MeasurementError, match="periods"):
        measure.settled_output(time, current, TONE_HZ, 0.0, periods=4)


def test_non_finite_record_fails():
    time, current = record(2.0e-12, 1.0e-12)
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.settled_output(time, current, TONE_HZ, 0.0)


def test_non_increasing_time_fails():
    time, current = record(2.0e-12, 1.0e-12)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasurementError, match="increasing"):
        measure.settled_output(time, current, TONE_HZ, 0.0)


def test_missing_record_fails():
    with pytest.raises(MeasurementError):
        measure.settled_output([], [], TONE_HZ, 0.0)


def test_rejection_known_answer():
    assert measure.rejection_db(1.0, 0.0107) == pytest.approx(39.4, abs=0.05)
    assert measure.rejection_db(4.2e-12, 0.0107 * 4.2e-12) == pytest.approx(39.4, abs=0.05)


def test_power_ratio_variant_misses():
    def rejection_power_db(out_50, out_10):
        return 10 * math.log10(out_50 / out_10)

    assert abs(rejection_power_db(1.0, 0.0107) - 39.4) > 10
    assert measure.rejection_db(1.0, 0.0107) != pytest.approx(rejection_power_db(1.0, 0.0107), abs=1)


def test_rejection_argument_order():
    # Unequal values in both orders give opposite signs
    assert measure.rejection_db(2.0e-12, 1.0e-13) == pytest.approx(26.02, abs=0.01)
    assert measure.rejection_db(1.0e-13, 2.0e-12) == pytest.approx(-26.02, abs=0.01)


def test_ratio_known_answer_and_order():
    assert measure.ratio(4.0e-12, 1.0e-12) == pytest.approx(4.0)
    assert measure.ratio(1.0e-12, 4.0e-12) == pytest.approx(0.25)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf")])
def test_ratios_reject_failed_outputs(bad):
    with pytest.raises(MeasurementError):
        measure.rejection_db(bad, 1e-12)
    with pytest.raises(MeasurementError):
        measure.rejection_db(1e-12, bad)
    with pytest.raises(MeasurementError):
        measure.ratio(bad, 1e-12)
    with pytest.raises(MeasurementError):
        measure.ratio(1e-12, bad)


def test_mean_over_periods_keeps_the_sign():
    time = np.linspace(0.0, 0.2, 4001)
    values = -2e-12 + 1e-12 * np.sin(2 * np.pi * 50 * time)
    assert measure.mean_over_periods(time, values, 50.0, 5) == pytest.approx(-2e-12, rel=1e-6)


def test_band_entry_from_below_and_above():
    # A ramp from 0 to 2 crosses 0.95 at 0.475; a fall from 3 to 1 crosses 1.05 at 0.975
    print("band entry of a rising and a falling record")
    time = np.linspace(0.0, 1.0, 101)
    rising = np.minimum(2 * time, 1.0)
    assert measure.band_entry(time, rising, 1.0, 0.05) == pytest.approx(0.475)
    falling = np.maximum(3 - 2 * time, 1.0)
    assert measure.band_entry(time, falling, 1.0, 0.05) == pytest.approx(0.975)


def test_band_entry_takes_the_last_entry():
    time = np.linspace(0.0, 1.0, 11)
    current = np.array([0, 1, 1, 1, 2, 2, 1, 1, 1, 1, 1], dtype=float)
    assert measure.band_entry(time, current, 1.0, 0.05) == pytest.approx(0.5 + 0.1 * 0.95)


def test_band_entry_outside_at_the_end_is_none():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.band_entry(time, np.full(11, 2.0), 1.0, 0.05) is None
    assert measure.band_entry(time, np.ones(11), 1.0, 0.05) == 0.0


def test_band_entry_refuses_garbled_input():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(measure.MeasurementError):
        measure.band_entry(time[::-1], np.ones(11), 1.0, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.band_entry(time, np.ones(11), 0.0, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.band_entry(time, np.ones(11), 1.0, 1.5)


def burst_record(ramp, ripple=0.0, step=1e-4):
    # Linear rise from 0.25 s and fall from 0.75 s over `ramp` seconds, with a 100 Hz ripple while the
    # output is up. A one-period average leaves a straight edge and the ripple exactly as they were.
    time = np.arange(0.0, 1.4, step)
    level = np.clip((time - 0.25) / ramp, 0, 1) - np.clip((time - 0.75) / ramp, 0, 1)
    return time, 100.0 + level + ripple * level * np.sin(2 * np.pi * 100 * time)


def test_burst_edges_of_straight_edges():
    # 10 to 90 % of a straight edge is 0.8 of its length, on the way up and down
    print("rise and fall of a burst with straight edges")
    time, current = burst_record(0.2)
    top, rise, fall = measure.burst_edges(time, current, 100.0, 0.2, 0.7, 0.02)
    assert top == pytest.approx(1.0, rel=1e-6)
    assert rise == pytest.approx(0.16, abs=2e-4)
    assert fall == pytest.approx(0.16, abs=2e-4)
    assert measure.burst_edges(*burst_record(0.1), 100.0, 0.2, 0.7, 0.02)[1:] == pytest.approx((0.08, 0.08), abs=2e-4)

    # Unequal edges come back in their own order
    time = np.arange(0.0, 1.4, 1e-4)
    current = 100.0 + np.clip((time - 0.25) / 0.2, 0, 1) - np.clip((time - 0.75) / 0.1, 0, 1)
    assert measure.burst_edges(time, current, 100.0, 0.2, 0.7, 0.02)[1:] == pytest.approx((0.16, 0.08), abs=2e-4)


def test_burst_edges_average_the_ripple():
    time, current = burst_record(0.2, ripple=0.3)
    top, rise, fall = measure.burst_edges(time, current, 100.0, 0.2, 0.7, 0.02)
    assert top == pytest.approx(1.0, rel=1e-3)
    assert rise == pytest.approx(0.16, abs=1e-3)
    assert fall == pytest.approx(0.16, abs=1e-3)


def test_burst_edges_refuse_no_output_and_a_garbled_record():
    time, current = burst_record(0.2)
    with pytest.raises(measure.MeasurementError, match="no output"):
        measure.burst_edges(time, 200.0 - current, 100.0, 0.2, 0.7, 0.02)
    with pytest.raises(measure.MeasurementError):
        measure.burst_edges(time[::-1], current, 100.0, 0.2, 0.7, 0.02)
    with pytest.raises(measure.MeasurementError, match="fit together"):
        measure.burst_edges(time, current, 100.0, 0.2, 1.5, 0.02)
