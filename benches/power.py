#!/usr/bin/env python3
# Power testbench: supply power and the zero-input output at mid-code, before trim

import sys

import numpy as np

from gamma import trim
from gamma.bench import Channel, conditions, report
from gamma.operating import OperatingPointError
from gamma.session import SimulationError


def main():
    temp, vdd = conditions()
    channel = Channel("power")
    state = channel.settle(temp, vdd, trim.MID_CODE)

    # The supply current of the static channel is its branch current at the operating point
    supply = -float(np.real(channel.session.vector("vsup#branch"))[0])
    if not supply > 0:
        raise SimulationError(f"supply current {supply:.4g} A is not positive")
    report("power_nw", supply * vdd * 1e9)
    report("zero_out_pretrim_pa", state["iout"] * 1e12)
    report("iref_pretrim_pa", state["iref"] * 1e12)
    report("core_na", state["core"] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
