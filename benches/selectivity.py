#!/usr/bin/env python3
# Selectivity testbench: settled outputs for equal tones at 50 Hz and 10 Hz after trim

import sys

from gamma import measure, trim
from gamma.bench import Channel, report, zero_output
from gamma.session import SimulationError

AMPLITUDE = 100e-12


def main():
    channel = Channel()
    result = channel.run_trim()
    report("trim_code", result.code)

    channel.conditions(channel.temp, channel.vdd)
    channel.set_code(result.code)
    zero, _ = zero_output(channel)

    # Average whole periods of each tone, five at 50 Hz and two at 10 Hz
    time, current = channel.tone(AMPLITUDE, 50.0, 0.35)
    out_50 = measure.settled_output(time, current["iout"], 50.0, zero, periods=5)
    time, current = channel.tone(AMPLITUDE, 10.0, 0.45)
    out_10 = measure.settled_output(time, current["iout"], 10.0, zero, periods=2)
    report("out_50hz_pa", out_50 * 1e12)
    report("out_10hz_pa", out_10 * 1e12)
    report("rejection_10hz_db", measure.rejection_db(out_50, out_10))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasurementError) as error:
        print(f"selectivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
