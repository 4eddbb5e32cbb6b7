#!/usr/bin/env python3
# Selectivity testbench: settled outputs for equal tones at 50 Hz and 10 Hz after trim

import sys

from gamma import measure, trim
from gamma.bench import mean_over, progress, report, trimmed_channel
from gamma.response import ResponseError
from gamma.session import SimulationError

SETTLE = 0.30
ZERO = 0.10
TONE_50 = 0.36
TONE_10 = 0.50


def main():
    # Silence, 100 pA at 50 Hz, then the 50 Hz tone cancelled in phase and 100 pA at 10 Hz
    def sources(begin):
        first = begin + SETTLE + ZERO
        second = first + TONE_50
        return [f"isig50 in 0 sin(0 100p 50 {first:.6g})", f"icancel in 0 sin(0 -100p 50 {second:.6g})",
                f"isig10 in 0 sin(0 100p 10 {second:.6g})"]

    channel, result, begin, total = trimmed_channel("selectivity", sources, SETTLE + ZERO + TONE_50 + TONE_10)
    report("trim_code", result.code)

    zero_stop = begin + SETTLE + ZERO
    channel.run_until(zero_stop, total)
    zero = mean_over(channel, "iout", zero_stop - ZERO, zero_stop, 50.0, 5)

    # Five periods at 50 Hz, two at 10 Hz
    stop_50 = zero_stop + TONE_50
    progress("tone at 50 Hz")
    channel.run_until(stop_50, total)
    time, values = channel.record("iout", zero_stop, stop_50)
    out_50 = measure.settled_output(time, values, 50.0, zero, periods=5)
    stop_10 = stop_50 + TONE_10
    progress("tone at 10 Hz")
    channel.run_until(stop_10, total)
    time, values = channel.record("iout", stop_50, stop_10)
    out_10 = measure.settled_output(time, values, 10.0, zero, periods=2)
    report("out_50hz_pa", out_50 * 1e12)
    report("out_10hz_pa", out_10 * 1e12)
    report("rejection_10hz_db", measure.rejection_db(out_50, out_10))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasurementError, ResponseError) as error:
        print(f"selectivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
