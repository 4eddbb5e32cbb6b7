# Input-referred noise

import math

import numpy as np
import pytest

from gamma import noise
from gamma.noise import NoiseError

FREQ = np.geomspace(1.0, 100.0, 81)


def test_white_density_known_answer():
    # 1 pA/rtHz over 99 Hz is sqrt(99) pA, and a peak gain of 2 halves it at the input
    density = np.full(FREQ.size, 1e-12)
    print("white noise over 1 to 100 Hz")
    assert noise.integrated_rms(FREQ, density, 1.0, 100.0) == pytest.approx(math.sqrt(99) * 1e-12, rel=1e-9)
    assert noise.input_referred_rms(FREQ, density, 2.0) == pytest.approx(math.sqrt(99) * 0.5e-12, rel=1e-9)


def test_one_over_f_known_answer():
    # Density squared k/f integrates to k ln(100) over 1 to 100 Hz
    freq = np.geomspace(1.0, 100.0, 4001)
    density = np.sqrt(1e-24 / freq)
    assert noise.integrated_rms(freq, density, 1.0, 100.0) == pytest.approx(math.sqrt(1e-24 * math.log(100)),
                                                                           rel=1e-4)


def test_factor_of_two_in_density_is_seen():
    density = np.full(FREQ.size, 1e-12)
    assert noise.integrated_rms(FREQ, 2 * density, 1.0, 100.0) == pytest.approx(
        2 * noise.integrated_rms(FREQ, density, 1.0, 100.0))


def test_band_outside_the_spectrum_fails():
    with pytest.raises(NoiseError, match="does not cover"):
        noise.integrated_rms(FREQ[10:], np.ones(FREQ.size - 10), 1.0, 100.0)


@pytest.mark.parametrize("gain", [0.0, -1.0, math.nan])
def test_bad_gain_fails(gain):
    with pytest.raises(NoiseError, match="peak gain"):
        noise.input_referred_rms(FREQ, np.ones(FREQ.size), gain)


def test_garbled_spectrum_fails():
    density = np.ones(FREQ.size)
    density[5] = math.nan
    with pytest.raises(NoiseError):
        noise.integrated_rms(FREQ, density, 1.0, 100.0)
    with pytest.raises(NoiseError):
        noise.integrated_rms(FREQ[::-1], np.ones(FREQ.size), 1.0, 100.0)
    with pytest.raises(NoiseError, match="negative"):
        noise.integrated_rms(FREQ, -np.ones(FREQ.size), 1.0, 100.0)


def test_peak_gain_of_a_biquad():
    freq = np.linspace(40.0, 62.5, 181)
    s = 1j * freq / 50.0
    response = 3.0 * (s / 2) / (s * s + s / 2 + 1)
    assert noise.peak_gain(freq, response) == pytest.approx(3.0, rel=1e-4)


def test_peak_at_the_edge_fails():
    freq = np.linspace(40.0, 62.5, 181)
    with pytest.raises(NoiseError, match="edge"):
        noise.peak_gain(freq, freq.astype(complex))


def spectra_of(**levels):
    return {name: np.full(FREQ.size, level) for name, level in levels.items()}


SPECTRA = {
    "onoise_spectrum": np.full(FREQ.size, 5e-3),
    "onoise_n.x1.xp1.nsg13_lv_pmos": np.full(FREQ.size, 4e-3),
    "onoise_n.x1.xp1.nsg13_lv_pmos_flicker": np.full(FREQ.size, 3.9e-3),
    "onoise_n.x1.xp1.nsg13_lv_pmos_idid": np.full(FREQ.size, 0.9e-3),
    "onoise_n.x1.xr.nr1": np.full(FREQ.size, 3e-3),
    "onoise_n.x1.xr.nr1_body thermal noise": np.full(FREQ.size, 3e-3),
}


def test_devices_are_ranked_by_power():
    order = noise.ranked(SPECTRA, FREQ)
    print(order)
    assert [device for device, _ in order] == ["n.x1.xp1.nsg13_lv_pmos", "n.x1.xr.nr1"]
    assert order[0][1] == pytest.approx(16 / 25)
    assert order[1][1] == pytest.approx(9 / 25)


def test_ranking_in_the_other_order():
    swapped = dict(SPECTRA)
    swapped["onoise_n.x1.xr.nr1"] = np.full(FREQ.size, 5e-3)
    assert noise.ranked(swapped, FREQ)[0][0] == "n.x1.xr.nr1"


def test_a_device_name_inside_another_is_no_total():
    # xp1's generators start with its own total's name, xp10's do not
    spectra = dict(SPECTRA)
    spectra["onoise_n.x1.xp10.nsg13_lv_pmos"] = np.full(FREQ.size, 1e-3)
    spectra["onoise_n.x1.xp10.nsg13_lv_pmos_flicker"] = np.full(FREQ.size, 1e-3)
    spectra["onoise_n.x1.xp1.nsg13_lv_pmos2"] = np.full(FREQ.size, 1e-3)
    totals = noise.device_totals(spectra)
    assert list(totals) == ["n.x1.xp1.nsg13_lv_pmos", "n.x1.xr.nr1", "n.x1.xp10.nsg13_lv_pmos"]


def test_generator_power_finds_flicker_and_resistor_noise():
    assert noise.generator_power(SPECTRA, FREQ, "_flicker") == pytest.approx((3.9e-3) ** 2 * 99)
    assert noise.generator_power(SPECTRA, FREQ, "thermal noise") == pytest.approx((3e-3) ** 2 * 99)


def test_missing_generators_fail():
    with pytest.raises(NoiseError, match="flicker"):
        noise.generator_power({"onoise_spectrum": SPECTRA["onoise_spectrum"]}, FREQ, "_flicker")
    with pytest.raises(NoiseError, match="no device noise"):
        noise.device_totals({"onoise_spectrum": SPECTRA["onoise_spectrum"]})
