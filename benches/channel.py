#!/usr/bin/env python3
# Channel testbench: trim, then settled outputs for 0, 50 and 100 pA at 50 Hz

import sys

from gamma import measure, trim
from gamma.bench import mean_over, progress, report, trimmed_channel
from gamma.response import ResponseError
from gamma.session import SimulationError

SETTLE = 0.30
ZERO = 0.10
TONE = 0.36


def main():
    # Silence, then 50 pA, then a second 50 pA tone in phase for 100 pA
    def sources(begin):
        first = begin + SETTLE + ZERO
        return [f"isig50 in 0 sin(0 50p 50 {first:.6g})", f"isig100 in 0 sin(0 50p 50 {first + TONE:.6g})"]

    channel, result, begin, total = trimmed_channel("channel", sources, SETTLE + ZERO + 2 * TONE)
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    # Zero-input output and reference at the run's conditions
    zero_stop = begin + SETTLE + ZERO
    channel.run_until(zero_stop, total)
    zero = mean_over(channel, "iout", zero_stop - ZERO, zero_stop, 50.0, 5)
    reference = mean_over(channel, "iref", zero_stop - ZERO, zero_stop, 50.0, 5)
    report("zero_out_pa", zero * 1e12)
    report("iref_pa", reference * 1e12)
    report("ref_offset_pa", abs(zero - reference) * 1e12)

    # Settled outputs over the last five periods of each tone
    outputs = {}
    for index, amplitude in enumerate((50e-12, 100e-12)):
        stop = zero_stop + (index + 1) * TONE
        progress(f"tone {amplitude * 1e12:.0f} pA up to {stop:.3f} s")
        channel.run_until(stop, total)
        time, values = channel.record("iout", stop - TONE, stop)
        outputs[amplitude] = measure.settled_output(time, values, 50.0, zero, periods=5)
    report("out_50pa_pa", outputs[50e-12] * 1e12)
    report("out_100pa_pa", outputs[100e-12] * 1e12)
    report("ratio_100_50", measure.ratio(outputs[100e-12], outputs[50e-12]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasurementError, ResponseError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
