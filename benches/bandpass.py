#!/usr/bin/env python3
# Band-pass testbench: trim at 27 C and 0.7 V, then f0, Q, noise and headroom at the run's conditions

import csv
import sys

from gamma import headroom, noise, trim
from gamma.bench import progress, report, trimmed_channel
from gamma.operating import OperatingPointError
from gamma.session import SimulationError


def judge_headroom(channel):
    """Smallest drain-source voltage in UT over the saturated devices at the channel's operating point.

    The devices come from the netlists that were simulated, so the drawn band-pass is judged by its extracted
    devices and nets.
    """
    devices = headroom.simulated_devices(channel)
    rows = headroom.judge(devices, channel.state, channel.vdd, headroom.thermal_voltage(channel.temp))
    left_out = [row for row in rows if row[4]]
    progress(f"bandpass: headroom of {len(rows) - len(left_out)} of {len(rows)} transistors at {channel.temp} C, "
             f"{channel.vdd} V")
    for reason in sorted({row[4] for row in left_out}):
        names = [row[0] for row in left_out if row[4] == reason]
        more = ", ..." if len(names) > 4 else ""
        progress(f"bandpass: left out, {reason}: {len(names)} ({', '.join(names[:4])}{more})")

    # Keep every device's figure in the run folder
    with open(channel.workdir / "headroom.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("device", "kind", "cell", "vds_ut", "left_out"))
        for path, kind, cell, vds_ut, reason in sorted(rows, key=lambda row: row[3]):
            writer.writerow((path, kind, cell, f"{vds_ut:.3f}", reason))

    # Name the five lowest
    for path, kind, cell, vds_ut, reason in sorted((row for row in rows if not row[4]), key=lambda row: row[3])[:5]:
        progress(f"bandpass: headroom {path} ({kind} in {cell}) {vds_ut:.2f} UT")
    return headroom.smallest(rows)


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

    # Drain-source headroom at the same operating point
    path, kind, cell, vds_ut, reason = judge_headroom(channel)
    report("vds_min_ut", vds_ut)
    progress(f"bandpass: smallest headroom at {path}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, noise.NoiseError, headroom.HeadroomError) as error:
        print(f"bandpass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
