# Harmonic distortion of a periodic record

import numpy as np

from gamma.measure import check_record


class SpectrumError(Exception):
    pass


def harmonics(time, signal, tone_hz, periods, count=10, points_per_period=256):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    time, signal = check_record(time, signal, SpectrumError)
    window = periods / tone_hz
    start = time[-1] - window
    if start < time[0]:
        raise SpectrumError(f"record is shorter than {periods} periods")

    # Resample whole periods and take the DFT bins of each harmonic
    samples = periods * points_per_period
    grid = start + window * np.arange(samples) / samples
    values = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(values - values.mean()) * 2 / samples
    bins = [periods * order for order in range(1, count + 1) if periods * order < spectrum.size]
    return np.abs(spectrum[bins])


def thd_percent(time, signal, tone_hz, periods, count=10):
    amplitudes = harmonics(time, signal, tone_hz, periods, count)
    if not amplitudes[0] > 0:
        raise SpectrumError("record has no fundamental")
    return 100 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
