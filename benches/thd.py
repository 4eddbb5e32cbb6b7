#!/usr/bin/env python3
# Distortion testbench: band-pass output for a 100 pA tone at 50 Hz after trim

import sys

from gamma import trim
from gamma.bench import report, trimmed_channel
from gamma.operating import OperatingPointError
from gamma.session import SimulationError
from gamma.spectrum import SpectrumError, thd_percent

# Ten periods after 100 ms of settling from the operating point
LENGTH = 0.3
PERIODS = 10


def main():
    channel, result = trimmed_channel("thd")
    report("trim_code", result.code)

    # Keep the 20 us step of the distortion figure's own record, which the floor runs do not cover
    channel.tighten(step=20e-6)
    time, records = channel.tone(100e-12, 50.0, LENGTH, ports=("ibp",))
    report("thd_pct", thd_percent(time, records["ibp"], 50.0, PERIODS))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, SpectrumError) as error:
        print(f"thd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
