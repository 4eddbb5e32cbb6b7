# Centre frequency trim

import csv
import dataclasses
import io
import math
import pathlib

import numpy as np

CODES = range(128)
MID_CODE = 64
TARGET_HZ = 50.0

# The trimmed current is 54 fixed units and code units, each a 23rd of the copy of the core current (bias_trim)
BASE_UNITS = 54
STEP_FACTOR = 0.009023
BASE_FACTOR = BASE_UNITS * STEP_FACTOR

MIN_POINTS = 20
MAX_RESIDUAL = 0.05

# A trimmed f0 closer to the target than this share of a step is kept without measuring the neighbour
NEIGHBOUR_STEPS = 0.4

# The fit and the phase zero must name the same centre frequency
MAX_DISAGREEMENT = 0.03


class TrimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Estimate:
    f0_hz: float
    q: float
    gain: float
    phase_f0_hz: float
    residual: float


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    f0_mid_hz: float
    f0_trimmed_hz: float
    mid: Estimate
    trimmed: Estimate


def factor(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 127")
    return BASE_FACTOR + STEP_FACTOR * code


def read_sweep(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"no sweep at {path}")

    # Read the file as text, dropping a byte-order mark as spreadsheet programs write it
    try:
        text = path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError as error:
        raise TrimError(f"{path} is not a text sweep (byte {error.start} is not UTF-8)")
    if "\0" in text:
        raise TrimError(f"{path} is not a text sweep (it holds a NUL byte)")

    # Parse freq_hz,re,im rows after any comments and header
    rows = []
    for number, fields in enumerate(csv.reader(io.StringIO(text, newline="")), start=1):
        if not fields or fields[0].lstrip().startswith("#"):
            continue
        if fields[0].strip() == "freq_hz":
            continue
        if len(fields) != 3:
            raise TrimError(f"{path}: line {number} has {len(fields)} fields, expected 3")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TrimError(f"{path}: line {number} is not numeric")
    if not rows:
        raise TrimError(f"{path}: sweep has no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _validate(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise TrimError("frequency and response must be 1-D arrays of equal length")
    if freq.size < MIN_POINTS:
        raise TrimError(f"sweep has {freq.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise TrimError("sweep contains non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise TrimError("sweep frequencies are not positive and strictly increasing")
    return freq, response


def _phase_zero(freq, response):
    phase = np.unwrap(np.angle(response))
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falling.size == 0:
        raise TrimError("response phase does not fall through zero inside the sweep")
    peak = int(np.argmax(np.abs(response)))
    index = falling[np.argmin(np.abs(falling - peak))]

    # Interpolate the crossing in log frequency
    low, high = math.log(freq[index]), math.log(freq[index + 1])
    fraction = phase[index] / (phase[index] - phase[index + 1])
    return math.exp(low + fraction * (high - low))


def _fit_biquad(freq, response, reference_hz):
    # Solve H (s^2 + a s + b) = c s for a, b, c with s normalised to the reference.
    # The Sanathanan-Koerner passes reweight by the last denominator so that
    # the equation error tracks the response error over the whole sweep.
    s = 1j * freq / reference_hz
    weight = np.ones(freq.size)
    for _ in range(6):
        columns = np.column_stack([response * s, response, -s]) * weight[:, None]
        target = -response * s * s * weight
        matrix = np.vstack([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        (a, b, c), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        denominator = s * s + a * s + b
        if np.any(denominator == 0):
            raise TrimError("biquad fit is singular")
        weight = 1.0 / np.abs(denominator)
    if a <= 0 or b <= 0:
        raise TrimError("biquad fit has no resonance (non-positive coefficients)")
    fitted = c * s / denominator
    residual = float(np.linalg.norm(fitted - response) / np.linalg.norm(response))
    w0 = math.sqrt(b)
    return float(w0 * reference_hz), float(w0 / a), float(c / a), residual


def sweep_window(freq, response, low=0.6, high=1.7):
    """The part of a wide sweep from 0.6 to 1.7 times its phase-zero frequency, unless told otherwise."""
    freq, response = _validate(freq, response)
    centre = _phase_zero(freq, response)
    keep = (freq >= low * centre) & (freq <= high * centre)
    return freq[keep], response[keep]


def estimate_f0(freq, response):
    freq, response = _validate(freq, response)

    # Check the peak lies inside the sweep
    peak = int(np.argmax(np.abs(response)))
    if peak == 0 or peak == freq.size - 1:
        raise TrimError(f"response has no peak inside the sweep (maximum at {freq[peak]:.4g} Hz)")

    phase_f0 = _phase_zero(freq, response)
    f0, q, gain, residual = _fit_biquad(freq, response, phase_f0)
    if residual > MAX_RESIDUAL:
        raise TrimError(f"band-pass fit residual {100 * residual:.1f}% exceeds {100 * MAX_RESIDUAL:.0f}%")
    if gain <= 0:
        raise TrimError("band-pass fit has an inverted gain")
    if not freq[0] < f0 < freq[-1]:
        raise TrimError(f"fitted f0 {f0:.4g} Hz lies outside the sweep")
    if abs(f0 / phase_f0 - 1) > MAX_DISAGREEMENT:
        raise TrimError(f"fitted f0 {f0:.4g} Hz and phase zero {phase_f0:.4g} Hz disagree")
    return Estimate(f0, q, gain, phase_f0, residual)


def code_for(f0_hz, code, target_hz=TARGET_HZ):
    """The code that the law says brings f0 to the target, rounded to the nearest code.

    On an exact tie between two codes Python's round takes the even one, but a measured f0 is never exact,
    so its last bits pick either neighbour. The check sweep in trim() then moves the code by at most one step.
    """
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise TrimError(f"f0 {f0_hz!r} is not a positive number")
    needed = round((factor(code) * target_hz / f0_hz - BASE_FACTOR) / STEP_FACTOR)
    if needed not in CODES:
        raise TrimError(f"f0 {f0_hz:.4g} Hz at code {code} needs code {needed}, outside 0 to 127")
    return needed


def trim(measure, target_hz=TARGET_HZ):
    mid = estimate_f0(*measure(MID_CODE))
    code = code_for(mid.f0_hz, MID_CODE, target_hz)
    trimmed = estimate_f0(*measure(code))

    # Try one step towards the target, unless the code lies within NEIGHBOUR_STEPS of a step of it, where the law
    # puts the neighbour farther off
    neighbour = code - 1 if trimmed.f0_hz > target_hz else code + 1
    step = STEP_FACTOR / factor(code)
    if neighbour in CODES and abs(trimmed.f0_hz / target_hz - 1) > NEIGHBOUR_STEPS * step:
        other = estimate_f0(*measure(neighbour))
        if abs(other.f0_hz - target_hz) < abs(trimmed.f0_hz - target_hz):
            code, trimmed = neighbour, other

    return TrimResult(code, mid.f0_hz, trimmed.f0_hz, mid, trimmed)
