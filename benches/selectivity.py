#!/usr/bin/env python3
# Selectivity testbench: settled outputs for equal tones at 50 Hz and 10 Hz after trim

import sys

from gamma import measure, trim
from gamma.bench import report, settled_outputs, trimmed_channel, zero_records
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

AMPLITUDE = 100e-12
TONE_50 = 0.3
TONE_10 = 0.5

# The 10 Hz output is about a thousandth of the zero-input output, so its pair runs at reltol 1e-5. It has
# no numerical floor: it moves by 5 to 10% with the step, with no trend, on equal time grids too (Numerical
# floor, in doc/).
RELTOL_10 = 1e-5


def main():
    channel, result = trimmed_channel("selectivity")
    report("trim_code", result.code)

    # Take the zero-input output from a silent transient, because the 10 Hz output is a thousandth of it
    # Five periods at 50 Hz, two at 10 Hz, each tone from the operating point
    zero_50 = zero_records(channel, TONE_50)
    out_50 = settled_outputs(channel, (AMPLITUDE,), 50.0, TONE_50, 5, zero=zero_50)[AMPLITUDE]["iout"]
    channel.tighten(RELTOL_10)
    zero_10 = zero_records(channel, TONE_10)
    out_10 = settled_outputs(channel, (AMPLITUDE,), 10.0, TONE_10, 2, zero=zero_10)[AMPLITUDE]["iout"]
    report("out_50hz_pa", out_50 * 1e12)
    report("out_10hz_pa", out_10 * 1e12)
    report("rejection_10hz_db", measure.rejection_db(out_50, out_10))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError) as error:
        print(f"selectivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
