#!/usr/bin/env python3
# Band-pass testbench: trim at 27 C and 0.7 V, then f0 and Q at the run's conditions

import sys

from gamma import trim
from gamma.bench import (FIRST_SETTLE, SWEEP_RECORD, SWEEP_RISE, SWEEP_SETTLE, progress, report, sweep_source,
                         trimmed_channel)
from gamma.response import ResponseError, step_response, sweep_grid
from gamma.session import SimulationError


def main():
    # One more step after the trim measures the band-pass at the run's conditions
    def sources(begin):
        return [] if begin > 0 else [sweep_source(1, FIRST_SETTLE)[0]]

    # Step responses need no tone-bench step, so this bench runs at 50 us
    channel, result, begin, total = trimmed_channel("bandpass", sources, FIRST_SETTLE + SWEEP_SETTLE + SWEEP_RECORD,
                                                    step=50e-6)
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    if begin > 0:
        # Same conditions as the trim: the trimmed sweep is the measurement
        estimate = result.trimmed
    else:
        progress(f"sweep at {channel.temp} C and {channel.vdd} V, code {result.code}")
        _, edges = sweep_source(1, FIRST_SETTLE)
        edge, amplitude = edges[0]
        channel.run_until(edge + SWEEP_RECORD, total)
        time, values = channel.record("ibp", edge - 0.01)
        grid = sweep_grid(10.0, 320.0, 60)
        response = step_response(time, values, edge, SWEEP_RISE, amplitude, SWEEP_RECORD - 1e-3, grid)
        estimate = trim.estimate_f0(*trim.sweep_window(grid, response))
    report("f0_hz", estimate.f0_hz)
    report("q", estimate.q)
    report("peak_gain", estimate.gain)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, ResponseError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
