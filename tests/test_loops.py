# Loop gain tests

import math

import numpy as np
import pytest

from gamma import loops
from gamma.loops import LoopError

FREQ = np.logspace(-1, 9, 201)


def two_pole(gain, first_hz, second_hz, freq=FREQ):
    s = 1j * freq
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def injections(forward, load_admittance, output_impedance):
    """Records of both injections at a break between a driver (forward gain, output impedance) and its load."""
    # Series voltage of 1 V, so the load side sits 1 V above the driver side
    load = 1 / (1 + forward + output_impedance * load_admittance)
    driver = load - 1

    # 1 A into the load side with the break shorted
    level = 1 / (load_admittance + (1 + forward) / output_impedance)
    current = level * (1 + forward) / output_impedance
    return load, driver, current


def dense_margin(freq, ratio):
    """Phase margin by brute force on a fine grid, independent of the interpolation."""
    fine = np.logspace(math.log10(freq[0]), math.log10(freq[-1]), 400001)
    values = np.interp(np.log(fine), np.log(freq), np.log(np.abs(ratio)))
    index = int(np.argmin(np.abs(values)))
    return fine[index]


# Return ratio

def test_return_ratio_known_answer():
    s = 1j * FREQ
    forward = two_pole(2000.0, 3e3, 1e9)
    admittance = s * 50e-15 + 1e-12
    impedance = 1e8 / (1 + s * 1e8 * 20e-15)
    expected = forward / (1 + impedance * admittance)
    ratio = loops.return_ratio(*injections(forward, admittance, impedance))
    np.testing.assert_allclose(ratio, expected, rtol=1e-9)


def test_return_ratio_catches_swapped_sides_and_scale():
    s = 1j * FREQ
    forward = two_pole(500.0, 1e3, 1e6)
    admittance = s * 1e-13
    impedance = np.full(FREQ.size, 1e7, dtype=complex)
    load, driver, current = injections(forward, admittance, impedance)
    expected = forward / (1 + impedance * admittance)
    assert not np.allclose(loops.return_ratio(driver, load, current), expected, rtol=0.1)
    assert not np.allclose(loops.return_ratio(load, driver, 2 * current), expected, rtol=0.1)
    assert not np.allclose(loops.return_ratio(load, driver, -current), expected, rtol=0.1)


def test_passive_break_has_no_loop_gain():
    load = np.full(20, 0.5 + 0j)
    ratio = loops.return_ratio(load, load - 1, np.full(20, 0.5 + 0j))
    np.testing.assert_allclose(ratio, 0, atol=1e-12)


@pytest.mark.parametrize("broken", ["nan", "short", "zero"])
def test_return_ratio_rejects_garbled_records(broken):
    load, driver, current = injections(two_pole(100.0, 1e3, 1e6), 1j * FREQ * 1e-13, np.full(FREQ.size, 1e7))
    if broken == "nan":
        load = load.copy()
        load[5] = np.nan
    elif broken == "short":
        driver = driver[:-1]
    else:
        load = np.zeros_like(load)
    with pytest.raises(LoopError):
        loops.return_ratio(load, driver, current)


# Phase margin

@pytest.mark.parametrize("second_hz", [3e4, 1e5, 1e6])
def test_phase_margin_of_a_two_pole_loop(second_hz):
    ratio = two_pole(2000.0, 10.0, second_hz)
    margin = loops.phase_margin(FREQ, ratio)
    crossing = dense_margin(FREQ, ratio)
    exact = 180 - math.degrees(math.atan(crossing / 10.0) + math.atan(crossing / second_hz))
    print(f"second pole {second_hz:g} Hz: {margin.phase_margin_deg:.2f} deg at {margin.crossover_hz:.4g} Hz")
    assert margin.crossover_hz == pytest.approx(crossing, rel=2e-3)
    assert margin.phase_margin_deg == pytest.approx(exact, abs=0.2)
    assert margin.dc_gain == pytest.approx(2000.0, rel=1e-3)


def test_phase_margin_known_values():
    # One pole gives 90 deg, and a second pole at the crossover gives 45 deg
    single = loops.phase_margin(FREQ, 1e4 / (1 + 1j * FREQ / 1.0))
    assert single.phase_margin_deg == pytest.approx(90.0, abs=0.1)
    assert single.crossover_hz == pytest.approx(1e4, rel=1e-3)
    double = loops.phase_margin(FREQ, two_pole(math.sqrt(2) * 1e4 / 1e-3, 1e-3, 1e4))
    assert double.phase_margin_deg == pytest.approx(45.0, abs=0.1)
    assert double.crossover_hz == pytest.approx(1e4, rel=1e-3)


def test_inverted_loop_reads_the_supplement():
    ratio = two_pole(2000.0, 10.0, 1e5)
    plain = loops.phase_margin(FREQ, ratio).phase_margin_deg
    inverted = loops.phase_margin(FREQ, -ratio).phase_margin_deg
    assert inverted == pytest.approx(180 - plain, abs=1e-6)
    assert plain < 90 < inverted


def shaped(dip_phase_deg, last_phase_deg):
    """A loop that dips under unity near 100 Hz and crosses for good near 200 kHz, with set phases there."""
    decade = np.log10(FREQ)
    magnitude = 10 ** (1 - 1.3 * np.exp(-((decade - 2) ** 2) / 0.1) - np.clip(decade - 4.3, 0, None))
    phase = np.where(decade < 3.5, dip_phase_deg, last_phase_deg)
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dip, last, expected", [(-100.0, -150.0, 30.0), (-170.0, -60.0, 10.0)])
def test_phase_margin_takes_the_worst_crossing(dip, last, expected):
    ratio = shaped(dip, last)
    assert np.count_nonzero(np.diff(np.sign(np.log(np.abs(ratio))))) == 3
    assert loops.phase_margin(FREQ, ratio).phase_margin_deg == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case", ["nan", "unsorted", "short", "no_loop", "past_sweep"])
def test_phase_margin_rejects_bad_records(case):
    freq, ratio = FREQ.copy(), two_pole(2000.0, 10.0, 1e5)
    if case == "nan":
        ratio[50] = np.nan
    elif case == "unsorted":
        freq[[40, 41]] = freq[[41, 40]]
    elif case == "short":
        freq, ratio = freq[:5], ratio[:5]
    elif case == "no_loop":
        ratio = ratio / 1e4
    else:
        ratio = two_pole(1e12, 1e3, 1e6)
    with pytest.raises(LoopError):
        loops.phase_margin(freq, ratio)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_loop_in_both_orders(order):
    values = {"a": loops.Margin(62.0, 1e4, 100.0), "b": loops.Margin(38.0, 2e4, 100.0)}
    margins = {name: values[name] for name in order}
    assert loops.worst_loop(margins)[0] == "b"


def test_worst_loop_needs_a_loop():
    with pytest.raises(LoopError):
        loops.worst_loop({})


# Probe netlist

NETLIST = """
.subckt cell vdd gnd vp out vbn w=2u
* flipped follower
xp1 d vp s s sg13_lv_pmos w={w} l=20u
xp3 s d vdd vdd sg13_lv_pmos w=0.3u l=10u ; feedback
xn1 d vbn gnd gnd sg13_hv_nmos w=5u l=5u
xp2 out vp s s sg13_lv_pmos w={w} l=20u
.ends cell
.subckt mirror vdd gnd a
xm1 a a gnd gnd sg13_hv_nmos w=5u l=5u
.ends mirror
.subckt pair vdd gnd x y vbn
xa vdd gnd x y vbn cell w=3u
xb vdd gnd y x vbn cell
xm vdd gnd y mirror
.ends pair
.subckt top vdd gnd in vbn
xone vdd gnd in vbn cell
xtwo vdd gnd in n2 vbn pair
.ends top
"""


def test_follower_found_by_structure():
    cells = loops.subcircuits(NETLIST)
    found = loops.followers(cells["cell"])
    assert [(item.input_device, item.feedback_device, item.drain) for item in found] == [("xp1", "xp3", "d")]
    assert loops.followers(cells["mirror"]) == []


def test_probe_netlist_lists_every_loop_by_path():
    text, found = loops.probe_netlist(NETLIST, "top", "xdut")
    assert [loop.path for loop in found] == ["xdut.xone", "xdut.xtwo.xa", "xdut.xtwo.xb"]
    assert found[1].voltage_source == "i.xdut.xtwo.xa.ivcut1"
    assert found[1].current_source == "i.xdut.xtwo.xa.icut1"
    assert found[1].load_node == "xdut.xtwo.xa.cut1_x"
    assert found[1].driver_node == "xdut.xtwo.xa.d"

    # Only the copies change, and the mirror stays as it is
    copies = loops.subcircuits(text)
    assert sorted(copies) == ["cell_loopcut", "pair_loopcut", "top_loopcut"]
    assert "xp3 s cut1_x vdd vdd sg13_lv_pmos w=0.3u l=10u" in copies["cell_loopcut"].body
    assert "rcut1 cut1_x d 1000" in copies["cell_loopcut"].body
    assert "xa vdd gnd x y vbn cell_loopcut w=3u" in copies["pair_loopcut"].body
    assert "xm vdd gnd y mirror" in copies["pair_loopcut"].body
    assert copies["cell_loopcut"].header == ["vdd", "gnd", "vp", "out", "vbn", "w=2u"]


def test_probe_netlist_needs_a_follower():
    with pytest.raises(LoopError, match="no flipped follower"):
        loops.probe_netlist(".subckt top a\nxm1 a a 0 0 sg13_hv_nmos w=1u l=1u\n.ends top\n", "top", "xdut")
    with pytest.raises(LoopError, match="no subcircuit"):
        loops.probe_netlist(NETLIST, "absent", "xdut")


def test_unterminated_subcircuit_raises():
    with pytest.raises(LoopError, match="no .ends"):
        loops.subcircuits(".subckt cell a b\nxp1 a b a a sg13_lv_pmos\n")
