# The 10 Hz pair of the selectivity bench: tighter reltol, and the run's own where a first point is missed

import importlib.util
import pathlib

import pytest

from gamma.bench import FirstPointError
from gamma.operating import OperatingPointError

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "selectivity.py"

# Outputs that the fake pair returns at each reltol, apart by far more than a float's last bits
OUTPUT = {1e-5: 0.155e-12, 1e-4: 0.171e-12}


def load_bench():
    spec = importlib.util.spec_from_file_location("selectivity_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeChannel:
    def __init__(self, own_reltol=1e-4):
        self.name = "fake"
        self.own_reltol = own_reltol
        self.reltol = own_reltol
        self.relaxed = 0

    def tighten(self, reltol=None, step=None):
        if reltol is not None:
            self.reltol = min(self.reltol, reltol)

    def relax(self):
        self.relaxed += 1
        self.reltol = self.own_reltol


def pair_with(monkeypatch, missed, error=FirstPointError):
    bench = load_bench()

    def ten_hz_output(channel):
        if channel.reltol in missed:
            raise error("tone transient starts at iout 3.1e-10 A, not at the operating point's 7.4e-11 A")
        return OUTPUT[channel.reltol]

    monkeypatch.setattr(bench, "ten_hz_output", ten_hz_output)
    return bench


def test_pair_runs_at_the_tighter_reltol(monkeypatch):
    bench = pair_with(monkeypatch, missed=())
    channel = FakeChannel()
    assert bench.ten_hz_pair(channel) == OUTPUT[1e-5]
    assert channel.reltol == 1e-5
    assert channel.relaxed == 0


def test_missed_first_point_runs_the_pair_at_the_own_reltol(monkeypatch):
    bench = pair_with(monkeypatch, missed=(1e-5,))
    channel = FakeChannel()
    assert bench.ten_hz_pair(channel) == OUTPUT[1e-4]
    assert channel.reltol == 1e-4
    assert channel.relaxed == 1


def test_missed_first_point_at_both_reltols_fails(monkeypatch):
    bench = pair_with(monkeypatch, missed=(1e-5, 1e-4))
    with pytest.raises(FirstPointError):
        bench.ten_hz_pair(FakeChannel())


def test_floor_run_has_no_looser_reltol_to_fall_back_to(monkeypatch):
    bench = pair_with(monkeypatch, missed=(1e-5,))
    channel = FakeChannel(own_reltol=1e-5)
    with pytest.raises(FirstPointError):
        bench.ten_hz_pair(channel)
    assert channel.relaxed == 0


def test_other_operating_point_errors_are_not_retried(monkeypatch):
    bench = pair_with(monkeypatch, missed=(1e-5,), error=OperatingPointError)
    channel = FakeChannel()
    with pytest.raises(OperatingPointError):
        bench.ten_hz_pair(channel)
    assert channel.relaxed == 0
