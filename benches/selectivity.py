#!/usr/bin/env python3
# Selectivity testbench: settled outputs for equal tones at 50 Hz and 10 Hz after trim

import sys

from gamma import measure, trim
from gamma.bench import FirstPointError, progress, report, settled_outputs, trimmed_channel, zero_records
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

AMPLITUDE = 100e-12
TONE_50 = 0.3
TONE_10 = 0.5

# The 10 Hz output is about a thousandth of the zero-input output, so its pair runs at reltol 1e-5. It has
# no numerical floor: it moves by 5 to 10% with the step, with no trend, on equal time grids too (Numerical
# floor, in doc/).
RELTOL_10 = 1e-5


def ten_hz_output(channel):
    """The 10 Hz output: a silent record and a 100 pA tone, two periods each, from the operating point."""
    zero_10 = zero_records(channel, TONE_10)
    return settled_outputs(channel, (AMPLITUDE,), 10.0, TONE_10, 2, zero=zero_10)[AMPLITUDE]["iout"]


def ten_hz_pair(channel):
    """The 10 Hz output at RELTOL_10, or at the run's own reltol where Newton misses a record's first point.

    A transient's first point holds the state capacitors at the operating point's levels, and at 1e-5 Newton
    can miss it where the operating point itself was reached (fast_hot, 50 C, 0.8 V), so ngspice's fallbacks
    start the record from another state. Both records of the pair then run again at the run's own reltol,
    and the bench prints the reltol that the pair ran at (Design notes, A tighter reltol missed a tone's
    first point).
    """
    channel.tighten(RELTOL_10)
    try:
        return ten_hz_output(channel)
    except FirstPointError as error:
        if channel.own_reltol <= channel.reltol:
            raise
        progress(f"{channel.name}: the 10 Hz pair at reltol {channel.reltol:g} missed its first point ({error})")
        channel.relax()
        return ten_hz_output(channel)


def main():
    channel, result = trimmed_channel("selectivity")
    report("trim_code", result.code)

    # Take the zero-input output from a silent transient, because the 10 Hz output is a thousandth of it
    # Five periods at 50 Hz, two at 10 Hz, each tone from the operating point
    zero_50 = zero_records(channel, TONE_50)
    out_50 = settled_outputs(channel, (AMPLITUDE,), 50.0, TONE_50, 5, zero=zero_50)[AMPLITUDE]["iout"]
    out_10 = ten_hz_pair(channel)
    report("reltol_10hz", channel.reltol)
    report("out_50hz_pa", out_50 * 1e12)
    report("out_10hz_pa", out_10 * 1e12)
    report("rejection_10hz_db", measure.rejection_db(out_50, out_10))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError) as error:
        print(f"selectivity bench failed: {error}", file=sys.stderr)
        sys.exit(1)
