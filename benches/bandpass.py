#!/usr/bin/env python3
# Band-pass testbench: trim, then f0, Q and noise at the run's conditions

import sys

from gamma import trim
from gamma.bench import Channel, progress, report
from gamma.session import SimulationError


def main():
    channel = Channel()

    # Trim at the production test condition
    result = channel.run_trim()
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    # Hold the code at the run's own temperature and supply
    progress(f"measure at {channel.temp} C and {channel.vdd} V")
    channel.conditions(channel.temp, channel.vdd)
    channel.set_code(result.code)
    frequency, response = channel.sweep()
    estimate = trim.estimate_f0(frequency, response)
    report("f0_hz", estimate.f0_hz)
    report("q", estimate.q)
    report("peak_gain", estimate.gain)

    # Input-referred noise over 1 to 100 Hz, output noise over the peak transimpedance
    channel.session.analysis("ac dec 40 5 500", stop=500.0)
    import numpy as np
    transimpedance = np.abs(channel.session.vector("v(ibp)")).max()
    totals = channel.noise()
    report("noise_out_rms_uv", totals["onoise_total"] * 1e6)
    report("noise_in_rms_pa", totals["onoise_total"] / transimpedance * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
