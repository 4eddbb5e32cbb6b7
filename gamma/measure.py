# Settled output measurements

import math

import numpy as np

DEFAULT_PERIODS = 4
POINTS_PER_PERIOD = 512

# A difference this close to the zero-input level is below the resampling
# error and counts as zero
RESOLUTION = 1e-6


class MeasurementError(Exception):
    pass


def check_record(time, values, error, minimum=2):
    """The record as float arrays, or `error` for a garbled one."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < minimum:
        raise error("time and values must be 1-D records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error("record contains non-finite values")
    if np.any(np.diff(time) <= 0):
        raise error("record time is not strictly increasing")
    return time, values


def mean_over_periods(time, current, tone_hz, periods=DEFAULT_PERIODS):
    """Mean of a record over its last whole periods of the tone."""
    time, current = check_record(time, current, MeasurementError)
    if not (math.isfinite(tone_hz) and tone_hz > 0):
        raise MeasurementError("tone frequency must be finite and positive")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number, got {periods!r}")

    # Take whole periods ending at the final time
    window = periods / tone_hz
    end = time[-1]
    start = end - window
    if start < time[0] - 1e-12 * window:
        raise MeasurementError(f"record covers {(end - time[0]) * tone_hz:.2f} periods, "
                               f"{periods} needed")

    # Resample uniformly, leaving out the end point so each period counts once
    count = int(periods * POINTS_PER_PERIOD)
    grid = start + window * np.arange(count) / count
    return float(np.mean(np.interp(grid, time, current)))


def settled_output(time, current, tone_hz, zero_output, periods=DEFAULT_PERIODS):
    if not math.isfinite(zero_output):
        raise MeasurementError("zero-input output must be finite")
    output = mean_over_periods(time, current, tone_hz, periods) - zero_output
    if not output > RESOLUTION * abs(zero_output):
        raise MeasurementError(f"settled output {output:.4g} is zero or negative")
    return output


def rejection_db(out_50, out_10):
    # Both are currents, so the ratio is taken as 20 log10
    _check_positive(out_50=out_50, out_10=out_10)
    return 20 * math.log10(out_50 / out_10)


def ratio(out_100, out_50):
    _check_positive(out_100=out_100, out_50=out_50)
    return out_100 / out_50


def _check_positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} = {value!r} is not a positive settled output")


def band_entry(time, current, target, band):
    """Time at which the current last entered the band around target, interpolated, or None if outside."""
    time, current = check_record(time, current, MeasurementError)
    if not (math.isfinite(target) and target > 0 and 0 < band < 1):
        raise MeasurementError(f"band {band!r} around {target!r} is not a band")
    outside = np.abs(current - target) > band * abs(target)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    edge = target * (1 + band if current[last] > target else 1 - band)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def burst_edges(time, current, zero, start, stop, period, grid_step=1e-4):
    """Level, and 10 to 90 % rise and fall times, of a burst's output averaged over one tone period.

    The level is the mean over the last 0.1 s of the burst, above the zero-input output, left short of the
    burst's end by half a period so that the averaging window stays inside the burst.
    """
    time, current = check_record(time, current, MeasurementError)
    if not (time[0] <= start < stop - 0.1 < stop < time[-1] and period > 0 and math.isfinite(zero)):
        raise MeasurementError("the record, burst and period do not fit together")
    grid = np.arange(time[0], time[-1], grid_step)
    values = np.interp(grid, time, current) - zero
    window = max(1, int(round(period / grid_step)))
    smooth = np.convolve(values, np.ones(window) / window, mode="same")
    top = float(np.mean(smooth[(grid > stop - 0.1) & (grid < stop - period / 2)]))
    if not top > 0:
        raise MeasurementError("the burst gives no output above the zero-input level")

    def crossing(level, after, rising):
        hits = np.flatnonzero((grid >= after) & ((smooth >= level) if rising else (smooth <= level)))
        if hits.size == 0:
            raise MeasurementError(f"the burst's output never crosses {level:.3g}")
        return float(grid[hits[0]])

    rise = crossing(0.9 * top, start, True) - crossing(0.1 * top, start, True)
    fall = crossing(0.1 * top, stop, False) - crossing(0.9 * top, stop, False)
    return top, rise, fall
