# Energy block fixture

import pathlib

import pytest

from gamma import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))}


def test_fixture_is_the_channel_without_its_band_pass(monkeypatch):
    monkeypatch.chdir(ROOT)
    print("energy block from the channel's netlist")
    text = blocks.energy_fixture()
    found = instances(text)
    assert "xbp" not in found
    assert text.startswith(".subckt energy_block vdd gnd iin iout ibp iref trim0")
    assert found["xsq"][3] == "iin" and found["xsq"][-2] == "sqout"
    assert found["xexps"][3] == "iin" and found["xexpt"][3] == "iin"
    assert found["vmsq"][1:3] == ["vlpin", "sqout"]
    assert found["ilp"][1:3] == ["vlpin", "gnd"]
    assert not any("vbpo" in words for words in found.values())
    for name in ("xloglp", "xlp", "xexpo", "xped0", "xref1", "xcore", "xtrim", "xmir"):
        assert name in found


def test_pedestal_units_are_found_in_the_channel(monkeypatch):
    monkeypatch.chdir(ROOT)
    probes = blocks.pedestal_probes()
    print("pedestal probes", probes)
    assert probes == ("@n.xdut.xped0.nsg13_hv_nmos[ids]",)


def test_a_channel_without_a_pedestal_fails(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    text = (ROOT / "circuits" / "gamma_channel.sp").read_text().replace("xped0 ", "* xped0 ")
    (tmp_path / "circuits" / "gamma_channel.sp").write_text(text)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(blocks.BlockError, match="no pedestal unit"):
        blocks.pedestal_probes()


def test_fixture_refuses_a_squarer_on_another_net(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    text = (ROOT / "circuits" / "gamma_channel.sp").read_text().replace("ix vdc vbn vlpin squarer", "ix vdc vbn vlpo squarer")
    (tmp_path / "circuits" / "gamma_channel.sp").write_text(text)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(blocks.BlockError, match="not vlpin"):
        blocks.energy_fixture()


def test_fixture_refuses_a_channel_without_its_subcircuit(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "gamma_channel.sp").write_text("* nothing\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(blocks.BlockError, match="no .subckt"):
        blocks.energy_fixture()
