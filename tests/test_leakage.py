# Gate leakage measurement

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Import the bench from its own folder
sys.path.insert(0, str(ROOT / "benches"))
import leakage  # noqa: E402

# (path, kind, drain, gate, source, cell), as gamma.headroom.transistors gives them
DEVICES = [
    ("xdut.xlp.xfw.xp1", "sg13_lv_pmos", "xdut.xlp.xfw.d", "xdut.vlpo", "xdut.xlp.xfw.s", "eminus"),
    ("xdut.xlp.xref.xp1", "sg13_lv_pmos", "xdut.xlp.xref.d", "xdut.vlpo", "xdut.xlp.xref.s", "eplus"),
    ("xdut.xexpo.xp2", "sg13_lv_pmos", "iout", "xdut.vlpo", "xdut.xexpo.s", "exp_expander"),
    ("xdut.xloglp.xp2", "sg13_lv_pmos", "xdut.vlpin", "xdut.vlpin", "xdut.xloglp.s", "log_compressor"),
    ("xdut.xloglp.xp3", "sg13_hv_pmos", "xdut.xloglp.s", "xdut.xloglp.d", "vdd", "log_compressor"),
    ("xdut.xlp.xin.xn2", "sg13_lv_nmos", "xdut.xlp.xin.m", "xdut.xlp.xin.m", "0", "eminus"),
]
NODES = ["xdut.vlpo", "xdut.vlpin", "xdut.xloglp.d", "xdut.xloglp.s", "xdut.xlp.xin.m"]


def values(**currents):
    """Operating-point gate currents by device path, in pA."""
    found = {leakage.gate_vector(path, kind): 0.0 for path, kind, *_ in DEVICES}
    for path, kind, *_ in DEVICES:
        key = path.split(".", 1)[1].replace(".", "_")
        if key in currents:
            found[leakage.gate_vector(path, kind)] = currents[key] * 1e-12
    return found


def test_vector_names_the_kit_instance():
    assert leakage.gate_vector("xdut.xexpo.xp2", "sg13_lv_pmos") == "@n.xdut.xexpo.xp2.nsg13_lv_pmos[ige]"


def test_gate_currents_add_on_their_node():
    print("three lv pmos gates on vlpo, one diode on vlpin")
    leaks = leakage.node_leaks(DEVICES, NODES, values(xlp_xfw_xp1=0.3, xlp_xref_xp1=0.32, xexpo_xp2=0.81,
                                                      xloglp_xp2=1.17))
    assert leaks["xdut.vlpo"][0] == pytest.approx(-1.43e-12)
    assert leaks["xdut.vlpo"][1] == 3
    assert leaks["xdut.vlpin"][0] == pytest.approx(-1.17e-12)
    assert leaks["xdut.xloglp.s"] == (0.0, 0)


def test_nmos_and_pmos_signs_differ():
    # PSP's ige flows out of a pmos gate and into an nmos gate, so equal values cancel
    devices = DEVICES[:1] + [("xdut.xlp.xfw.xn9", "sg13_lv_nmos", "0", "xdut.vlpo", "0", "eminus")]
    given = {leakage.gate_vector(path, kind): 0.5e-12 for path, kind, *_ in devices}
    leaks = leakage.node_leaks(devices, ["xdut.vlpo"], given)
    assert leaks["xdut.vlpo"] == (pytest.approx(0.0), 2)


@pytest.mark.parametrize("first, second", [(0.9, 0.2), (0.2, 0.9)])
def test_largest_is_found_in_either_order(first, second):
    print(f"vlpo {first} pA, vlpin {second} pA")
    leaks = leakage.node_leaks(DEVICES, NODES, values(xexpo_xp2=first, xloglp_xp2=second))
    node, (current, count) = leakage.largest(leaks)
    assert node == ("xdut.vlpo" if first > second else "xdut.vlpin")
    assert abs(current) == pytest.approx(max(first, second) * 1e-12)


def test_largest_goes_by_magnitude():
    leaks = {"xdut.vlpo": (-0.4e-12, 4), "xdut.vlpin": (0.3e-12, 2)}
    assert leakage.largest(leaks)[0] == "xdut.vlpo"
    leaks = {"xdut.vlpo": (0.4e-12, 4), "xdut.vlpin": (-0.5e-12, 2)}
    assert leakage.largest(leaks)[0] == "xdut.vlpin"


def test_missing_gate_current_fails():
    given = values()
    del given[leakage.gate_vector("xdut.xexpo.xp2", "sg13_lv_pmos")]
    with pytest.raises(leakage.LeakageError, match="no gate current for xdut.xexpo.xp2"):
        leakage.node_leaks(DEVICES, NODES, given)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.3p", None])
def test_garbled_gate_current_fails(garbled):
    given = values()
    given[leakage.gate_vector("xdut.xloglp.xp2", "sg13_lv_pmos")] = garbled
    with pytest.raises(leakage.LeakageError, match="xdut.xloglp.xp2"):
        leakage.node_leaks(DEVICES, NODES, given)


def test_no_nodes_fails():
    with pytest.raises(leakage.LeakageError, match="no nodes"):
        leakage.largest({})


def test_missing_node_fails():
    state = {node: 0.4 for node in leakage.NODES}
    devices = [(f"{node}_gate", "sg13_lv_pmos", "0", node, "vdd", "cell") for node in leakage.NODES]
    assert leakage.judged_nodes(devices, state) == list(leakage.NODES)

    # A node that the netlist no longer has
    with pytest.raises(leakage.LeakageError, match="xdut.xlp.v1 is on no transistor"):
        leakage.judged_nodes([device for device in devices if device[3] != "xdut.xlp.v1"], state)

    # A node that the operating point does not give
    with pytest.raises(leakage.LeakageError, match="xdut.vlpo has no operating-point voltage"):
        leakage.judged_nodes(devices, {node: value for node, value in state.items() if node != "xdut.vlpo"})
    with pytest.raises(leakage.LeakageError, match="xdut.vlpo has no operating-point voltage"):
        leakage.judged_nodes(devices, dict(state, **{"xdut.vlpo": math.nan}))


def test_other_nets_of_the_level_are_judged_too():
    state = {node: 0.4 for node in leakage.NODES}
    state["xdut.xlp.xin.x"] = 0.3
    devices = [(f"{node}_gate", "sg13_lv_pmos", "0", node, "vdd", "cell") for node in leakage.NODES]
    devices.append(("xdut.xlp.xin.xq", "sg13_lv_pmos", "0", "xdut.xlp.xin.x", "vdd", "eminus"))
    assert leakage.judged_nodes(devices, state)[-1] == "xdut.xlp.xin.x"
