# Drain-source headroom measurement

import math
import types

import pytest

from gamma import headroom
from gamma.headroom import HeadroomError

# A schematic level with a child cell, and a drawn level as the extraction writes it (flat, numbered devices)
NETLIST = """* test levels
.subckt cell vdd gnd a b
* mirror leg
xn1 a b gnd gnd sg13_hv_nmos w=5u l=5u
xn2 b b gnd gnd sg13_hv_nmos w=5u l=5u ; diode
.ends cell
.subckt drawn vdd gnd vin out
X0 out vin xs vdd sg13_lv_pmos ad=0.68p pd=4.68u
+ w=2u l=20u
X1 xs vdd vdd vdd sg13_hv_pmos w=1u l=1u
X2 gnd gnd cap_cmim l=48.2u w=48.2u
.ends drawn
.subckt top vdd gnd in out
xc vdd gnd mid in cell
xd vdd gnd in out drawn
xp mid en vdd vdd sg13_hv_pmos w=1u l=1u
.ends top
xdut vdd 0 in out top
"""

STATE = {"vdd": 0.7, "in": 0.3, "out": 0.1, "xdut.mid": 0.25, "xdut.en": 0.7, "xdut.xd.xs": 0.5}


def test_every_transistor_is_found_with_its_nets():
    print("two levels, one drawn flat with a continuation line")
    devices = headroom.transistors(NETLIST)
    assert devices == [
        ("xdut.xc.xn1", "sg13_hv_nmos", "xdut.mid", "in", "0", "cell"),
        ("xdut.xc.xn2", "sg13_hv_nmos", "in", "in", "0", "cell"),
        ("xdut.xd.x0", "sg13_lv_pmos", "out", "in", "xdut.xd.xs", "drawn"),
        ("xdut.xd.x1", "sg13_hv_pmos", "xdut.xd.xs", "vdd", "vdd", "drawn"),
        ("xdut.xp", "sg13_hv_pmos", "xdut.mid", "xdut.en", "vdd", "top"),
    ]


def test_judge_gives_each_device_in_thermal_voltages():
    thermal_v = headroom.thermal_voltage(27.0)
    assert thermal_v == pytest.approx(0.025865, rel=1e-4)
    rows = {row[0]: row for row in headroom.judge(headroom.transistors(NETLIST), STATE, 0.7, thermal_v)}
    assert rows["xdut.xc.xn1"][3] == pytest.approx(0.25 / thermal_v)
    assert rows["xdut.xc.xn1"][4] == ""

    # A pmos counts source less drain
    assert rows["xdut.xd.x0"][3] == pytest.approx(0.4 / thermal_v)

    # The extraction may name a device's source first: the same pmos and a diode read the same way round
    swapped = [("xdut.xs0", "sg13_lv_pmos", "xdut.xd.xs", "in", "out", "drawn"),
               ("xdut.xs1", "sg13_hv_nmos", "0", "in", "in", "drawn")]
    swapped_rows = {row[0]: row for row in headroom.judge(swapped, STATE, 0.7, thermal_v)}
    assert swapped_rows["xdut.xs0"][3] == pytest.approx(0.4 / thermal_v)
    assert swapped_rows["xdut.xs0"][4] == ""
    assert swapped_rows["xdut.xs1"][4] == "diode"
    assert rows["xdut.xc.xn2"][4] == "diode"
    assert rows["xdut.xd.x1"][4] == "gate at a logic level"
    assert rows["xdut.xp"][4] == "gate at a logic level"
    path, kind, cell, vds_ut, reason = headroom.smallest(list(rows.values()))
    assert path == "xdut.xc.xn1"


def test_a_parked_leg_and_a_shorted_device_are_left_out():
    devices = [
        ("xdut.xsw", "sg13_hv_nmos", "xdut.d", "xdut.off", "0", "cell"),
        ("xdut.xleg", "sg13_hv_nmos", "xdut.d", "xdut.g", "0", "cell"),
        ("xdut.xcap", "sg13_hv_nmos", "xdut.g", "xdut.d", "xdut.g", "cell"),
    ]
    state = {"xdut.d": 0.0004, "xdut.off": 0.0, "xdut.g": 0.3}
    rows = {row[0]: row[4] for row in headroom.judge(devices, state, 0.7, 0.0259)}
    assert rows == {"xdut.xsw": "gate at a logic level", "xdut.xleg": "drain held at its source by a switch",
                    "xdut.xcap": "drain on source"}
    with pytest.raises(HeadroomError, match="every transistor was left out"):
        headroom.smallest(headroom.judge(devices, state, 0.7, 0.0259))


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\nxdut a b top\n", "continuation with nothing"),
    (".subckt top a b\nxn top\n.ends\nxdut a b top\n", "instance card too short"),
    (".subckt top a b\nxn a b a b sg13_hv_nmos\n.ends\nxone a b top\n", "no single xdut"),
    (".subckt top a b\nxn a b a b sg13_hv_nmos\n.ends\nxdut a b missing\n", "no subcircuit missing"),
    (".subckt cell a\nxn a a a a sg13_hv_nmos\n.ends\n.subckt top a b\nxc a b cell\n.ends\nxdut a b top\n",
     "gives 2 nets to cell's 1 ports"),
    (".subckt top a b\nxn a b a sg13_hv_nmos\n.ends\nxdut a b top\n", "has 3 nets, not four"),
    (".subckt top a b\nr1 a b 1k\n.ends\nxdut a b top\n", "no kit transistors"),
])
def test_garbled_netlists_are_refused(text, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.transistors(text)


@pytest.mark.parametrize("state, message", [
    ({"vdd": 0.7, "in": 0.3, "out": 0.1, "xdut.en": 0.7, "xdut.xd.xs": 0.5},
     "no operating-point voltage for net xdut.mid"),
    ({**STATE, "xdut.mid": math.nan}, "non-finite voltage"),
])
def test_missing_or_garbled_voltages_are_refused(state, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.judge(headroom.transistors(NETLIST), state, 0.7, 0.0259)


def test_simulated_devices_need_the_netlist(monkeypatch, tmp_path):
    channel = types.SimpleNamespace(_lines=lambda extra: ["xdut vdd 0 in out top"], includes=[])
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(HeadroomError, match="no netlist"):
        headroom.simulated_devices(channel)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nokit.spice"))
    with pytest.raises(HeadroomError, match="no netlist"):
        headroom.simulated_devices(channel)

    # The netlist and the deck's own lines make one text
    levels = tmp_path / "levels.spice"
    levels.write_text(NETLIST.replace("xdut vdd 0 in out top\n", ""))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(levels))
    assert len(headroom.simulated_devices(channel)) == 5


def test_a_switch_by_design_is_left_out():
    devices = [("xdut.xcore.xsense", "sg13_hv_nmos", "xdut.xcore.nst", "xdut.xcore.nb", "0", "bias_core"),
               ("xdut.xcore.xleg", "sg13_hv_nmos", "xdut.xcore.nb", "xdut.xcore.nb", "0", "bias_core"),
               ("xdut.xcore.xout", "sg13_hv_nmos", "xdut.out", "xdut.xcore.nb", "0", "bias_core")]
    state = {"xdut.xcore.nst": 0.0015, "xdut.xcore.nb": 0.3, "xdut.out": 0.2}
    print("the start-up sense switch at 1.5 mV, as at ff and 50 C")
    rows = {row[0]: row for row in headroom.judge(devices, state, 0.65, headroom.thermal_voltage(50.0))}
    assert rows["xdut.xcore.xsense"][4] == "switch by design: start-up sense switch"
    assert headroom.smallest(list(rows.values()))[0] == "xdut.xcore.xout"
