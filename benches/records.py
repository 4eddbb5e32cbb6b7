#!/usr/bin/env python3
# Long records with the model: amplitude, frequency, tone bursts and dynamic range, with transistor points

import os
import pathlib
import sys

import numpy as np

from gamma import measure, model, noise, trim
from gamma.behaviour import ModelChannel, compile_model, isolated
from gamma.bench import progress, report, trimmed_channel
from gamma.blocks import BlockError, bandpass_figures, model_parameters
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

TONE_HZ = 50.0
TONE_PA = 100.0
PERIODS = 5

# The low-pass settles in well under 0.5 s, so each tone lasts 1 s, or 0.5 s and five of its periods if longer
SETTLE = 1.0

AMPLITUDES_PA = (10, 20, 30, 50, 70, 100, 120, 130, 140, 150, 200, 250, 300)
FREQUENCIES_HZ = (5, 7, 10, 14, 20, 25, 30, 35, 40, 45, 50, 55, 60, 70, 80, 100, 140, 200)

# Transistor points at the same corner, 1 s tones of the whole channel
TRANSISTOR_AMPLITUDES_PA = (30, 100, 200)
TRANSISTOR_FREQUENCIES_HZ = (10, 100)

# A 100 pA, 50 Hz burst from 0.2 to 0.7 s; the second source cancels the first from 0.7 s on, since the
# burst holds a whole number of periods
BURST_START = 0.2
BURST_STOP = 0.7
BURST_RECORD = 1.4


def tone_length(frequency):
    return max(SETTLE, 0.5 + PERIODS / frequency)


def settled(runner, zero, amplitude, frequency):
    length = tone_length(frequency)
    record_time, records = runner.tone(amplitude * 1e-12, frequency, length)
    return (measure.mean_over_periods(record_time, records["iout"], frequency, PERIODS) - zero) * 1e12


def settled_or_failure(runner, zero, amplitude, frequency):
    """The settled output, or the reason that the run failed, which the record keeps.

    At f0 the band-pass's second state swings twice the first, so a tone much above 140 pA drives its
    current through zero, out of class A. The model then stops with a time step too small.
    """
    try:
        return settled(runner, zero, amplitude, frequency), ""
    except SimulationError as error:
        progress(f"records: {amplitude} pA at {frequency} Hz failed: {error}")
        return None, str(error).replace(",", ";")


def burst(runner, length=BURST_RECORD):
    """iout over a burst, the second source cancelling the first after a whole number of periods."""
    cycles = (BURST_STOP - BURST_START) * TONE_HZ
    if abs(cycles - round(cycles)) > 1e-9:
        raise measure.MeasurementError("the burst must hold a whole number of periods")
    runner.session.alter("isig", "ac=0")
    runner.session.run(f"alter @isig[sin] = [ 0 {TONE_PA * 1e-12:.6g} {TONE_HZ:g} {BURST_START:g} ]")
    runner.session.run(f"alter @istop[sin] = [ 0 {-TONE_PA * 1e-12:.6g} {TONE_HZ:g} {BURST_STOP:g} ]")
    runner.session.analysis(f"tran {runner.step} {length} 0 {runner.step}", stop=length)
    record_time = np.real(runner.session.vector("time"))
    current = np.real(runner.session.vector("i(vmiout)"))
    runner.session.run(f"alter @isig[sin] = [ 0 0 {TONE_HZ:g} ]")
    runner.session.run(f"alter @istop[sin] = [ 0 0 {TONE_HZ:g} ]")
    return record_time, current


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join("" if value is None else value if isinstance(value, str) else f"{value:.6g}"
                                  for value in row) + "\n")


def model_records(osdi, parameters, workdir, temp, vdd):
    """Amplitude and frequency records, a burst and the input noise of the model."""
    behaviour = ModelChannel(osdi, parameters, pathlib.Path(workdir) / "records_model.sp", temp, vdd,
                             extra=["istop in 0 dc 0 sin(0 0 50)"])
    zero = behaviour.operating_point()["iout"]
    progress("records: amplitude")
    amplitude = {value: settled_or_failure(behaviour, zero, value, TONE_HZ) for value in AMPLITUDES_PA}
    progress("records: frequency")
    frequency = {value: settled_or_failure(behaviour, zero, TONE_PA, value) for value in FREQUENCIES_HZ}
    progress("records: burst")
    burst_record = burst(behaviour)
    return amplitude, frequency, burst_record, zero, behaviour.input_noise_rms()


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    osdi = compile_model(pathlib.Path.cwd() / "model" / "gamma_channel.va", workdir)

    # Trim, the band-pass figures, then the transistor points from the operating point
    channel, result = trimmed_channel("records")
    report("trim_code", result.code)
    state = dict(channel.state)
    zero = state["iout"]
    bandpass = bandpass_figures(channel)
    transistor_amplitude = {amplitude: settled(channel, zero, amplitude, TONE_HZ)
                            for amplitude in TRANSISTOR_AMPLITUDES_PA}
    transistor_frequency = {frequency: settled(channel, zero, TONE_PA, frequency)
                            for frequency in TRANSISTOR_FREQUENCIES_HZ}
    transistor_frequency[TONE_HZ] = transistor_amplitude[TONE_PA]
    parameters = model_parameters(channel, bandpass, state)

    # Model records, apart from the kit's decks
    amplitude, frequency, burst_record, model_zero, model_noise = isolated(
        model_records, osdi, parameters, workdir, channel.temp, channel.vdd)
    reference = amplitude[TONE_PA][0]
    if reference is None:
        raise measure.MeasurementError(f"the model failed on the 100 pA tone: {amplitude[TONE_PA][1]}")

    # Settled output against amplitude, and its departure from the square law through 100 pA
    write_table(workdir / "records_amplitude.csv", "amplitude_pa,model_pa,square_law_pa,transistors_pa,model_failure",
                [(value, *amplitude[value][:1], reference * (value / TONE_PA) ** 2, transistor_amplitude.get(value),
                  amplitude[value][1]) for value in AMPLITUDES_PA])
    for value in AMPLITUDES_PA:
        found, failure = amplitude[value]
        progress(f"records: {value} pA: model " + (f"{found:.4g} pA" if found is not None else "failed")
                 + f", square law {reference * (value / TONE_PA) ** 2:.4g} pA"
                 + (f", transistors {transistor_amplitude[value]:.4g} pA" if value in transistor_amplitude else ""))

    # Settled output against frequency
    write_table(workdir / "records_frequency.csv", "frequency_hz,model_pa,transistors_pa,model_failure",
                [(value, frequency[value][0], transistor_frequency.get(value), frequency[value][1])
                 for value in FREQUENCIES_HZ])
    for value in FREQUENCIES_HZ:
        found = frequency[value][0]
        progress(f"records: {value} Hz: model " + (f"{found:.4g} pA" if found is not None else "failed")
                 + (f", transistors {transistor_frequency[value]:.4g} pA" if value in transistor_frequency else ""))

    # Tone burst
    np.savetxt(workdir / "records_burst_model.csv", np.column_stack(burst_record), delimiter=",",
               header="time_s,iout_a", comments="")
    top, rise, fall = measure.burst_edges(*burst_record, model_zero, BURST_START, BURST_STOP, 1 / TONE_HZ)

    report("out_100pa_model_pa", reference)
    report("out_100pa_transistors_pa", transistor_amplitude[TONE_PA])
    report("error_10pa_pct", 100 * abs(amplitude[10][0] / (reference * 0.01) - 1))
    report("largest_model_pa", max(value for value in AMPLITUDES_PA if amplitude[value][0] is not None))
    report("rejection_10hz_model_db", measure.rejection_db(frequency[TONE_HZ][0], frequency[10][0]))
    report("burst_top_pa", top * 1e12)
    report("burst_rise_ms", rise * 1e3)
    report("burst_fall_ms", fall * 1e3)
    report("noise_model_pa", model_noise * 1e12)
    report("dr_db", model.dynamic_range_db(TONE_PA * 1e-12, model_noise))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError, noise.NoiseError,
            model.FitError, BlockError) as error:
        print(f"records bench failed: {error}", file=sys.stderr)
        sys.exit(1)
