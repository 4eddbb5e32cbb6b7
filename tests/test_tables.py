# gm/ID table tests

import math
import pathlib
import subprocess

import numpy as np
import pytest

from gamma import session, tables
from gamma.tables import Table, TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "doc" / "gmid_table.csv"

# |VGS| at 30 pA, 300 pA and 3 nA, tt corner
REFERENCE_VGS = {
    "lv_pmos_2/20": (0.150, 0.220, 0.295),
    "hv_nmos_5/5": (0.255, 0.335, 0.420),
}
REFERENCE_CURRENTS = (30e-12, 300e-12, 3e-9)


def exponential_sweep(slope, temp_c, scale=1e-15):
    vgs = np.arange(-0.4, 1.2001, 0.002)
    current = scale * np.exp(vgs / (slope * tables.thermal_voltage(temp_c)))
    return vgs, current


# Row extraction

@pytest.mark.parametrize("slope, temp_c", [(1.2, 27.0), (1.45, 0.0), (1.6, 50.0)])
def test_rows_known_answer(slope, temp_c):
    vgs, current = exponential_sweep(slope, temp_c)
    rows = tables.table_rows(vgs, current, temp_c, "ideal")
    ut = tables.thermal_voltage(temp_c)
    assert len(rows) == len(tables.CURRENTS_A) == 10
    for id_a, vgs_v, gm_id, n in rows:
        assert vgs_v == pytest.approx(slope * ut * math.log(id_a / 1e-15), abs=1e-4)
        assert gm_id == pytest.approx(1 / (slope * ut), rel=1e-3)
        assert n == pytest.approx(slope, rel=1e-3)


def test_thermal_voltage():
    assert tables.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert tables.thermal_voltage(0.0) == pytest.approx(0.023538, rel=1e-4)


def test_rows_reject_a_falling_current():
    vgs, current = exponential_sweep(1.3, 27.0)
    with pytest.raises(TableError):
        tables.table_rows(vgs, current[::-1], 27.0, "reversed")


def test_rows_reject_an_unfolded_pmos():
    vgs, current = exponential_sweep(1.3, 27.0)
    with pytest.raises(TableError, match="stays below"):
        tables.table_rows(vgs, -current, 27.0, "unfolded")


def test_rows_reject_a_glitch():
    vgs, current = exponential_sweep(1.3, 27.0)
    index = int(np.searchsorted(current, 1e-9))
    current[index] = current[index - 2]
    with pytest.raises(TableError, match="monotonic"):
        tables.table_rows(vgs, current, 27.0, "glitch")


def test_rows_reject_a_short_range():
    vgs, current = exponential_sweep(1.3, 27.0)
    with pytest.raises(TableError, match="stays below"):
        tables.table_rows(vgs, np.minimum(current, 5e-9), 27.0, "weak")
    with pytest.raises(TableError, match="sweep start"):
        tables.table_rows(vgs, current + 2e-11, 27.0, "leaky")


# Failed runs are errors, never skipped rows

def fake_run(returncode=0, stdout="", stderr="", data=None):
    def run(arguments, cwd, **options):
        if data is not None:
            np.savetxt(pathlib.Path(cwd) / "sweep.dat", data)
        return subprocess.CompletedProcess(arguments, returncode, stdout, stderr)
    return run


def test_hung_run_is_an_error(tmp_path, monkeypatch):
    def hang(arguments, **options):
        raise subprocess.TimeoutExpired(arguments, options.get("timeout"))
    monkeypatch.setattr(subprocess, "run", hang)
    with pytest.raises(TableError, match="hung"):
        tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)


def test_failed_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_run(returncode=1))
    with pytest.raises(TableError, match="exited"):
        tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)


def test_error_line_is_an_error(tmp_path, monkeypatch):
    data = np.zeros((801, 2))
    monkeypatch.setattr(subprocess, "run", fake_run(stdout="doAnalyses: iteration limit reached\n", data=data))
    with pytest.raises(TableError, match="iteration limit"):
        tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)


def test_short_sweep_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_run(data=np.zeros((500, 2))))
    with pytest.raises(TableError, match="500 sweep points"):
        tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)


def test_missing_data_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", fake_run())
    with pytest.raises(TableError, match="no sweep data"):
        tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)


def test_build_stops_on_a_failed_device(tmp_path, monkeypatch):
    good = exponential_sweep(1.3, 27.0)

    def sweep(family, polarity, width, length, corner, workdir):
        if (family, polarity, width, length, corner) == ("hv", "nmos", 10, 2, "ss"):
            raise TableError("hv_nmos_10/2 ss: ngspice exited with 1")
        return good

    monkeypatch.setattr(tables, "run_sweep", sweep)
    with pytest.raises(TableError, match="hv_nmos_10/2 ss"):
        tables.build(tmp_path)
    assert not (tmp_path / "gmid_table.csv").exists()


def test_wrong_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="PDK not found"):
        tables.sweep_deck("hv", "nmos", 5, 5, "tt", tmp_path / "sweep.dat")


def test_deck_uses_one_thread_and_the_corner():
    deck, points = tables.sweep_deck("lv", "pmos", 0.5, 50, "ss", "sweep.dat")
    assert "set num_threads=1" in deck
    assert "cornerMOSlv.lib mos_ss" in deck
    assert ".temp 0" in deck
    assert "X1 d g s 0 sg13_lv_pmos w=0.5u l=50u" in deck
    assert "Vd d 0 -0.2" in deck
    assert points == 801


# Real sweep

def test_real_sweep_matches_reference(tmp_path):
    temp_c = tables.CORNERS["tt"]
    vgs, current = tables.run_sweep("hv", "nmos", 5, 5, "tt", tmp_path)
    rows = tables.table_rows(vgs, current, temp_c, "hv_nmos_5/5 tt")
    log_current = np.log([row[0] for row in rows])
    for target, expected in zip(REFERENCE_CURRENTS, REFERENCE_VGS["hv_nmos_5/5"]):
        measured = np.interp(math.log(target), log_current, [row[1] for row in rows])
        print(f"hv_nmos_5/5 tt {target:.0e} A: VGS {measured:.4f} V, reference {expected} V")
        assert measured == pytest.approx(expected, abs=0.010)


# Committed table

@pytest.fixture(scope="module")
def table():
    return Table(COMMITTED)


def test_committed_table_header():
    lines = COMMITTED.read_text().splitlines()
    assert lines[0].startswith("#") and "gamma/tables.py" in lines[0] and "not edit" in lines[0]
    columns = next(line for line in lines if not line.startswith("#"))
    assert columns == ",".join(tables.COLUMNS)


def test_committed_table_is_complete(table):
    names = [tables.device_name(*device) for device in tables.DEVICES]
    assert table.devices() == sorted(names)
    assert table.corners() == sorted(tables.CORNERS)
    for name in names:
        for corner, temp_c in tables.CORNERS.items():
            current, vgs, gm_id, slope = table.curve(name, corner)
            assert current.size == 10
            assert np.all(np.diff(vgs) > 0)
            assert slope == pytest.approx(1 / (tables.thermal_voltage(temp_c) * gm_id), rel=2e-3)


@pytest.mark.parametrize("device", sorted(REFERENCE_VGS))
def test_committed_table_matches_reference(table, device):
    for target, expected in zip(REFERENCE_CURRENTS, REFERENCE_VGS[device]):
        value = table.lookup(device, "tt", target)
        print(f"{device} tt {target:.0e} A: VGS {value['vgs_v']:.4f} V, n {value['n']:.3f}")
        assert value["vgs_v"] == pytest.approx(expected, abs=0.010)
        assert 1.0 < value["n"] < 2.0


def test_corners_are_ordered(table):
    # The slow corner needs more gate drive than typical, and fast less
    for name in table.devices():
        ss = table.lookup(name, "ss", 300e-12)["vgs_v"]
        tt = table.lookup(name, "tt", 300e-12)["vgs_v"]
        ff = table.lookup(name, "ff", 300e-12)["vgs_v"]
        assert ff < tt < ss, name


def test_lookup_interpolates_in_log_current(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("\n".join([
        tables.HEADER,
        ",".join(tables.COLUMNS),
        "lv_pmos_2/20,tt,27,1e-10,0.200,30.0,1.288",
        "lv_pmos_2/20,tt,27,1e-09,0.280,20.0,1.933",
    ]) + "\n")
    value = Table(path).lookup("lv_pmos_2/20", "tt", math.sqrt(1e-19))
    assert value["vgs_v"] == pytest.approx(0.240)
    assert value["gm_id_per_v"] == pytest.approx(25.0)
    assert value["n"] == pytest.approx(1.6105)


@pytest.mark.parametrize("device, corner, current, fault", [
    ("lv_pmos_3/3", "tt", 1e-10, "unknown device"),
    ("lv_pmos_2/20", "sf", 1e-10, "unknown corner"),
    ("lv_pmos_2/20", "tt", 5e-12, "outside"),
    ("lv_pmos_2/20", "tt", 2e-8, "outside"),
    ("lv_pmos_2/20", "tt", 0.0, "positive"),
    ("lv_pmos_2/20", "tt", math.nan, "positive"),
])
def test_lookup_rejects(table, device, corner, current, fault):
    with pytest.raises(TableError, match=fault):
        table.lookup(device, corner, current)


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table(tmp_path / "absent.csv")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("device,corner,id_a\nlv_pmos_2/20,tt,1e-10\n")
    with pytest.raises(TableError, match="columns"):
        Table(path)


# Kit device through a session

def test_session_runs_a_kit_device(table, tmp_path):
    target = 300e-12
    vgs = table.lookup("hv_nmos_5/5", "tt", target)["vgs_v"]
    deck = tmp_path / "hv_nmos.cir"
    deck.write_text("\n".join([
        "hv nmos operating point",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f".option {tables.SWEEP_OPTIONS}",
        f"Vg g 0 {vgs:.4f}",
        "Vd d 0 0.2",
        "Vs s 0 0",
        "X1 d g s 0 sg13_hv_nmos w=5u l=5u",
        ".end",
    ]) + "\n")
    bench = session.Session(deck)
    bench.analysis("op")
    current = float(bench.vector("i(vs)")[0])
    print(f"hv_nmos_5/5 tt at VGS {vgs:.4f} V: {current:.4g} A")
    assert current == pytest.approx(target, rel=0.02)
