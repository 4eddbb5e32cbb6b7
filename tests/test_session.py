# ngspice session tests

import math

import numpy as np
import pytest

from gamma import session
from gamma.session import SimulationError, check_analysis

TIME = np.linspace(0.0, 1e-3, 101)
FREQUENCY = np.logspace(0, 5, 51) + 0j


def test_check_accepts_a_clean_transient():
    check_analysis([], "tran1", "tran2", {"tran1", "const"}, TIME, 1e-3, {"time": TIME, "out": np.sin(TIME)})


def test_check_accepts_a_clean_ac_sweep():
    values = {"frequency": FREQUENCY, "out": 1 / (1 + 1j * FREQUENCY.real / 100)}
    check_analysis(["Note: No compatibility mode selected!"], "tran1", "ac1", {"tran1"}, FREQUENCY, 1e5, values)


def test_check_rejects_the_same_plot():
    with pytest.raises(SimulationError, match="no new plot"):
        check_analysis([], "tran1", "tran1", {"tran1"}, TIME, 1e-3, {"time": TIME})


def test_check_rejects_a_plot_seen_before():
    with pytest.raises(SimulationError, match="no new plot"):
        check_analysis([], "ac1", "tran1", {"tran1", "ac1"}, TIME, 1e-3, {"time": TIME})


def test_check_rejects_no_plot():
    with pytest.raises(SimulationError, match="no new plot"):
        check_analysis([], None, None, set(), None, 1e-3, {})


def test_check_rejects_a_cut_short_transient():
    with pytest.raises(SimulationError, match="stops at"):
        check_analysis([], "tran1", "tran2", {"tran1"}, TIME[:60], 1e-3, {"time": TIME[:60]})


def test_check_rejects_a_cut_short_ac_sweep():
    with pytest.raises(SimulationError, match="stops at"):
        check_analysis([], "tran1", "ac1", {"tran1"}, FREQUENCY[:40], 1e5, {"frequency": FREQUENCY[:40]})


def test_check_rejects_a_missing_scale():
    with pytest.raises(SimulationError, match="no scale"):
        check_analysis([], "tran1", "tran2", {"tran1"}, None, 1e-3, {"out": TIME})


@pytest.mark.parametrize("line", [
    "Error: TSTOP is invalid, must be greater than zero.",
    "doAnalyses: TRAN:  Timestep too small; time = 0.0046, timestep = 1.25e-16",
    "tran simulation(s) aborted",
    "Warning: singular matrix:  check node v1#branch",
    "Note: no convergence in dc sweep",
    "Unknown model type pspnqs103va - ignored",
    "nonsensecommand: no such command available in ngspice",
])
def test_check_rejects_an_error_line(line):
    with pytest.raises(SimulationError, match="ngspice reported"):
        check_analysis(["Circuit: test", line], "tran1", "tran2", {"tran1"}, TIME, 1e-3, {"time": TIME})


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_check_rejects_non_finite_values(bad):
    out = np.ones_like(TIME)
    out[50] = bad
    with pytest.raises(SimulationError, match="non-finite"):
        check_analysis([], "tran1", "tran2", {"tran1"}, TIME, 1e-3, {"time": TIME, "out": out})


def test_check_rejects_non_finite_complex_values():
    out = np.ones_like(FREQUENCY)
    out[3] = complex(1.0, math.nan)
    with pytest.raises(SimulationError, match="non-finite"):
        check_analysis([], "tran1", "ac1", {"tran1"}, FREQUENCY, 1e5, {"frequency": FREQUENCY, "out": out})


# Bench deck

def test_bench_deck_includes_header_and_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* channel\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = session.write_bench(tmp_path / "bench.cir", "band-pass bench", ["Vin in 0 0", ".tran 1m 1"])
    lines = deck.read_text().splitlines()
    assert lines == ["band-pass bench", f".include {header}", f".include {netlist}",
                     "Vin in 0 0", ".tran 1m 1", ".end"]


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_deck_needs_both_variables(tmp_path, monkeypatch, variable):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("*\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.delenv(variable)
    with pytest.raises(SimulationError, match=f"{variable} is not set"):
        session.write_bench(tmp_path / "bench.cir", "bench", [])


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_deck_needs_existing_files(tmp_path, monkeypatch, variable):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("*\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv(variable, str(tmp_path / "nokit" / "missing.spice"))
    with pytest.raises(SimulationError, match="missing file"):
        session.write_bench(tmp_path / "bench.cir", "bench", [])


# Real libngspice

RC_DECK = """rc smoke test
V1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1u
.end
"""

LOOP_DECK = """voltage source loop
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.end
"""


@pytest.fixture
def rc_session(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK)
    return session.Session(deck)


def test_smoke_transient(rc_session):
    plot = rc_session.analysis("tran 10u 5m", 5e-3)
    time = rc_session.vector("time")
    out = rc_session.vector("v(out)")
    print(f"{plot}: {time.size} points")
    assert plot.startswith("tran")
    assert time[-1] == pytest.approx(5e-3)
    assert np.interp(1e-3, time, out) == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert out[-1] == pytest.approx(1 - math.exp(-5), rel=2e-3)


def test_smoke_ac(rc_session):
    plot = rc_session.analysis("ac dec 20 1 100k", 1e5)
    frequency = rc_session.vector("frequency").real
    out = rc_session.vector("v(out)")
    corner = 1 / (2 * math.pi * 1e3 * 1e-6)
    print(f"{plot}: {frequency.size} points")
    assert np.iscomplexobj(out)
    assert np.interp(math.log(corner), np.log(frequency), np.abs(out)) == pytest.approx(math.sqrt(0.5), rel=2e-3)
    assert np.angle(out[-1], deg=True) == pytest.approx(-90, abs=1)


def test_smoke_alter_and_rerun(rc_session):
    first = rc_session.analysis("tran 10u 5m", 5e-3)
    rc_session.alter("R1", "2k")
    second = rc_session.analysis("tran 10u 5m", 5e-3)
    assert second != first
    assert rc_session.vector("v(out)")[-1] == pytest.approx(1 - math.exp(-2.5), rel=2e-3)


def test_smoke_noise_finds_the_spectrum_scale(rc_session):
    plot = rc_session.analysis("noise v(out) v1 dec 10 1 100k", 1e5)
    assert plot.startswith("noise")
    assert rc_session.vector("onoise_total")[0] > 0
    with pytest.raises(SimulationError, match="stops at"):
        rc_session.analysis("noise v(out) v1 dec 10 1 100k", 1e6)


def test_smoke_noise_names_its_own_spectrum(rc_session):
    # The resistor's thermal noise doubles with four times the resistance, below the RC corner
    print("two noise analyses, each read from its own spectrum")
    first = rc_session.noise("noise v(out) v1 dec 10 1 100k")
    low = rc_session.vector(f"{first}.onoise_spectrum")[0].real
    rc_session.alter("R1", "4k")
    second = rc_session.noise("noise v(out) v1 dec 10 1 100k")
    assert second != first
    assert rc_session.vector(f"{second}.onoise_spectrum")[0].real == pytest.approx(2 * low, rel=1e-3)
    assert rc_session.vector(f"{first}.onoise_spectrum")[0].real == pytest.approx(low)


def test_smoke_falling_dc_sweep_to_zero(rc_session):
    rc_session.analysis("dc v1 1 0 -0.1", 0.0)
    assert rc_session.vector("v(out)")[-1] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(SimulationError, match="stops at"):
        rc_session.analysis("dc v1 1 0.5 -0.1", 0.0)


def test_check_accepts_a_falling_sweep_to_zero():
    sweep = np.linspace(1.0, 0.0, 11) + 1e-17
    check_analysis([], "op1", "dc1", {"op1"}, sweep, 0.0, {"v-sweep": sweep})


def test_smoke_bad_command_raises(rc_session):
    with pytest.raises(SimulationError, match="no such command"):
        rc_session.run("nonsensecommand")
    with pytest.raises(SimulationError, match="no such device"):
        rc_session.alter("R9", "5k")


def test_smoke_missing_vector(rc_session):
    with pytest.raises(SimulationError, match="no vector"):
        rc_session.vector("v(nowhere)")


def test_smoke_failed_analysis_raises(tmp_path):
    deck = tmp_path / "loop.cir"
    deck.write_text(LOOP_DECK)
    loop = session.Session(deck)
    with pytest.raises(SimulationError):
        loop.analysis("op")


def test_smoke_invalid_command_raises(rc_session):
    with pytest.raises(SimulationError, match="TSTOP"):
        rc_session.analysis("tran 10u", 5e-3)


def test_smoke_stale_plot_after_failure(rc_session):
    rc_session.analysis("tran 10u 5m", 5e-3)
    with pytest.raises(SimulationError):
        rc_session.analysis("tran 10u", 5e-3)
    with pytest.raises(SimulationError, match="no new plot"):
        rc_session.analysis("echo no analysis here", 5e-3)


def test_smoke_cut_short_run(rc_session):
    # The stop asked for lies beyond the end of the run
    with pytest.raises(SimulationError, match="stops at"):
        rc_session.analysis("tran 10u 5m", 10e-3)


def test_smoke_interrupted_run(rc_session):
    rc_session.run("stop when time > 2m")
    with pytest.raises(SimulationError, match="interrupted"):
        rc_session.analysis("tran 10u 5m", 5e-3)
    assert rc_session.vector("time")[-1] < 2.1e-3
    rc_session.run("delete all")
    rc_session.analysis("tran 10u 5m", 5e-3)


def test_smoke_sessions_do_not_mix(rc_session, tmp_path):
    deck = tmp_path / "loop.cir"
    deck.write_text(LOOP_DECK)
    session.Session(deck)
    with pytest.raises(SimulationError, match="another session"):
        rc_session.analysis("tran 10u 5m", 5e-3)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        session.Session(tmp_path / "absent.cir")
