#!/usr/bin/env python3
# Channel testbench: trim, then settled outputs for 0, 50 and 100 pA at 50 Hz

import sys

from gamma import measure, trim
from gamma.bench import Channel, progress, report, zero_output
from gamma.session import SimulationError

TONE_STOP = 0.35
PERIODS = 5


def main():
    channel = Channel()

    # Trim at the production test condition
    result = channel.run_trim()
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    # Zero-input output and reference at the run's conditions
    channel.conditions(channel.temp, channel.vdd)
    channel.set_code(result.code)
    zero, reference = zero_output(channel)
    report("zero_out_pa", zero * 1e12)
    report("iref_pa", reference * 1e12)
    report("ref_offset_pa", abs(zero - reference) * 1e12)

    # Settled outputs
    outputs = {}
    for amplitude in (50e-12, 100e-12):
        time, current = channel.tone(amplitude, 50.0, TONE_STOP)
        outputs[amplitude] = measure.settled_output(time, current["iout"], 50.0, zero, periods=PERIODS)
    report("out_50pa_pa", outputs[50e-12] * 1e12)
    report("out_100pa_pa", outputs[100e-12] * 1e12)
    report("ratio_100_50", measure.ratio(outputs[100e-12], outputs[50e-12]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasurementError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
