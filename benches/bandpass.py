#!/usr/bin/env python3
# Band-pass testbench: trim at 27 C and 0.7 V, then f0, Q and noise at the run's conditions

import sys

from gamma import noise, trim
from gamma.bench import progress, report, trimmed_channel
from gamma.operating import OperatingPointError
from gamma.session import SimulationError


def main():
    channel, result = trimmed_channel("bandpass")
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    # Centre frequency and Q at the run's conditions
    progress(f"bandpass: sweep at {channel.temp} C and {channel.vdd} V, code {result.code}")
    freq, response = channel.ac()
    estimate = trim.estimate_f0(*trim.sweep_window(freq, response))
    report("f0_hz", estimate.f0_hz)
    report("q", estimate.q)
    report("peak_gain", estimate.gain)

    # Output noise of the test port, referred to the input by the peak transimpedance
    progress("bandpass: noise of the test port")
    noise_freq, spectra, rms = channel.input_noise(estimate.f0_hz)
    report("noise_in_rms_pa", rms * 1e12)

    # Check that the resistors and the PSP flicker noise make noise, and keep the largest contributors
    for pattern in ("nr1_body thermal noise", "_flicker"):
        if not noise.generator_power(spectra, noise_freq, pattern) > 0:
            raise noise.NoiseError(f"the noise generators named like '{pattern}' are silent")
    order = noise.ranked(spectra, noise_freq)
    with open(channel.workdir / "noise_contributors.csv", "w") as handle:
        handle.write("device,share\n")
        handle.writelines(f"{device},{share:.5f}\n" for device, share in order)
    for device, share in order[:6]:
        progress(f"bandpass: noise {100 * share:5.1f} % from {device}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, noise.NoiseError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
