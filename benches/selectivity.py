#!/usr/bin/env python3
# Selectivity testbench: settled outputs for equal tones at 50 Hz and 10 Hz after trim

import sys

from gamma import measure, trim
from gamma.bench import report, settled_outputs, trimmed_channel, zero_records
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

AMPLITUDE = 100e-12
TONE_50 = 0.36
TONE_10 = 0.50

# The 10 Hz output is about a thousandth of the zero-input output. In the floor run at tt (reltol 1e-5 and
# a 2 us step) the rejection read 1.4 dB lower than at reltol 1e-4 and 20 us, so the reltol of 1e-4 is not
# kept for the 10 Hz pair. Reltol 1e-5 costs no more Newton iterations at the 20 us step, and alone it
# moves the 10 Hz output by less than 1 fA; the rest of the floor's move stays open (Numerical floor, in doc/).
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
