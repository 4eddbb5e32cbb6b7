# Frequency response from a step response

import numpy as np

from gamma.measure import check_record


class ResponseError(Exception):
    pass


def sweep_grid(start=5.0, stop=500.0, per_decade=40):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def step_response(time, output, step_time, rise, amplitude, length, frequency, grid_step=20e-6):
    """Complex response H(f) of a record that holds a step of `amplitude` with a linear edge of `rise`.

    Both the output and the ideal input are differentiated on one uniform grid, so the edge shape and
    the record's start cancel. The record must reach step_time + length, by which the response has died.
    """
    time, output = check_record(time, output, ResponseError, minimum=4)
    start = step_time - 10 * grid_step
    stop = step_time + length
    if time[0] > start or time[-1] < stop:
        raise ResponseError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover the step window")
    if not amplitude or not rise > 0:
        raise ResponseError("step needs a nonzero amplitude and a positive rise time")

    # Differentiate output and input on the grid
    grid = np.arange(start, stop, grid_step)
    values = np.interp(grid, time, output)
    drive = amplitude * np.clip((grid - step_time) / rise, 0.0, 1.0)
    centres = 0.5 * (grid[1:] + grid[:-1]) - step_time
    kernel = np.exp(-2j * np.pi * np.outer(np.asarray(frequency, dtype=float), centres))
    return kernel @ np.diff(values) / (kernel @ np.diff(drive))
