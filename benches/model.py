#!/usr/bin/env python3
# Model testbench: block parameters at the run's corner, then model and transistors on one tone

import os
import pathlib
import sys
import time

import numpy as np

from gamma import measure, model, noise, trim
from gamma.behaviour import ModelChannel, compile_model, isolated
from gamma.bench import progress, report, trimmed_channel
from gamma.blocks import BlockError, bandpass_figures, model_parameters
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

TONE_PA = 100.0
TONE_HZ = 50.0
LENGTH = 0.5
PERIODS = 5


def run_model(osdi, parameters, deck, temp, vdd):
    """Zero-input output, settled output and its CPU time for the tone, and input noise of the model."""
    behaviour = ModelChannel(osdi, parameters, deck, temp, vdd)
    zero = behaviour.operating_point()["iout"]
    start = time.process_time()
    record_time, records = behaviour.tone(TONE_PA * 1e-12, TONE_HZ, LENGTH)
    seconds = time.process_time() - start
    output = measure.mean_over_periods(record_time, records["iout"], TONE_HZ, PERIODS) - zero
    return zero, output, seconds, behaviour.input_noise_rms()


def main():
    osdi = compile_model(pathlib.Path.cwd() / "model" / "gamma_channel.va", os.environ.get("SIGNOFF_DIR", "."))

    # Trim at 27 C and 0.7 V, then the channel at the run's conditions
    channel, result = trimmed_channel("model")
    report("trim_code", result.code)
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)
    report("zero_mid_pa", channel.zero_by_code[trim.MID_CODE] * 1e12)
    report("zero_trimmed_pa", channel.zero_by_code[result.code] * 1e12)
    state = dict(channel.state)
    zero = state["iout"]

    # Band-pass through its test port
    bandpass = bandpass_figures(channel)
    np.savetxt(channel.workdir / "bandpass_response.csv",
               np.column_stack([bandpass.freq, bandpass.response.real, bandpass.response.imag]),
               delimiter=",", header="freq_hz,re,im", comments="")

    # Transistor channel on the tone, from its operating point
    start = time.process_time()
    record_time, records = channel.tone(TONE_PA * 1e-12, TONE_HZ, LENGTH)
    channel_seconds = time.process_time() - start
    transistors = measure.mean_over_periods(record_time, records["iout"], TONE_HZ, PERIODS) - zero
    progress(f"model: transistors {transistors * 1e12:.3f} pA in {channel_seconds:.1f} s of CPU")

    # Squarer and low-pass block, then every parameter
    parameters = model_parameters(channel, bandpass, state)

    # Model on silence and the tone, then its noise
    model_zero, predicted, model_seconds, model_noise = isolated(
        run_model, osdi, parameters, channel.workdir / "model_channel.sp", channel.temp, channel.vdd)

    report("zero_transistors_pa", zero * 1e12)
    report("zero_model_pa", model_zero * 1e12)
    report("out_transistors_pa", transistors * 1e12)
    report("out_model_pa", predicted * 1e12)
    report("error_pct", model.error_pct(predicted, transistors))
    report("noise_transistors_pa", bandpass.noise_rms * 1e12)
    report("noise_model_pa", model_noise * 1e12)
    report("dr_db", model.dynamic_range_db(TONE_PA * 1e-12, model_noise))
    report("cpu_transistors_s", channel_seconds)
    report("cpu_model_s", model_seconds)
    report("speed_ratio", channel_seconds / model_seconds)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError, noise.NoiseError,
            model.FitError, BlockError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
