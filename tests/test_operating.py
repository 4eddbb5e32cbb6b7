# Operating point checks

import math

import pytest

from gamma import operating
from gamma.operating import Expected, OperatingPointError

EXPECTED = Expected(vdc=0.351, vdc_lp=0.356, i0=277e-12)
WORKING = {"core": 2.74e-9, "vdc": 0.3512, "ibp": 279e-12}

# The collapsed state that ngspice's transient op lands in (design review D1)
COLLAPSED = {"core": 3e-15, "vdc": 0.53, "ibp": 7.1e-9, "xdut.vbpo": 0.010}


def test_working_state_is_accepted():
    print("working state at tt")
    operating.check_working_state(WORKING, EXPECTED)


def test_collapsed_state_is_refused():
    with pytest.raises(OperatingPointError, match="not above 1 nA"):
        operating.check_working_state(COLLAPSED, EXPECTED)


@pytest.mark.parametrize("name, value, message", [
    ("core", 0.9e-9, "not above 1 nA"),
    ("vdc", 0.3620, "off the bias"),
    ("vdc", 0.3400, "off the bias"),
    ("ibp", 7.1e-9, "not near I0"),
    ("ibp", 0.1e-12, "not near I0"),
    ("ibp", math.nan, "no finite ibp"),
])
def test_each_check_refuses_on_its_own(name, value, message):
    state = dict(WORKING, **{name: value})
    with pytest.raises(OperatingPointError, match=message):
        operating.check_working_state(state, EXPECTED)


def test_missing_entry_is_refused():
    state = {key: value for key, value in WORKING.items() if key != "core"}
    with pytest.raises(OperatingPointError, match="no finite core"):
        operating.check_working_state(state, EXPECTED)


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_fallbacks_are_refused(line):
    with pytest.raises(OperatingPointError, match="not reached by Newton"):
        operating.check_newton(["Doing analysis at TEMP = 27", line])


def test_plain_newton_is_accepted():
    operating.check_newton(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"])


def test_bias_deck_tolerates_gmin_stepping_only():
    operating.check_newton(["Note: Starting dynamic gmin stepping"], ("transient op",))
    with pytest.raises(OperatingPointError):
        operating.check_newton(["Note: Transient op started"], ("transient op",))


def test_nodesets_skip_internal_nodes_and_branches():
    values = {"xdut.vdc": 0.351, "xdut.xcore.xpa.n#dint": 0.4, "vsup#branch": -1e-8, "i(vmiout)": 1e-10,
              "time": 0.05, "0": 0.0, "xdut.xbp.v1": 0.3499}
    lines = operating.nodeset_lines(values)
    assert lines == [".nodeset v(xdut.vdc)=0.351", ".nodeset v(xdut.xbp.v1)=0.3499"]


def test_nodesets_refuse_a_non_finite_node():
    with pytest.raises(OperatingPointError, match="xdut.vdc"):
        operating.nodeset_lines({"xdut.vdc": math.inf})


def test_nodesets_refuse_an_empty_transient():
    with pytest.raises(OperatingPointError, match="no node voltages"):
        operating.nodeset_lines({"time": 0.05})


def test_same_sample_agrees():
    settled = {name: 0.35 for name in operating.BIAS_NODES}
    point = {name: 0.35 + 2e-6 for name in operating.BIAS_NODES}
    operating.check_same_sample(settled, point)


@pytest.mark.parametrize("shift", [1.5e-3, -1.5e-3])
def test_another_sample_is_refused(shift):
    settled = {name: 0.35 for name in operating.BIAS_NODES}
    point = dict(settled, **{"xdut.vbn": 0.35 + shift})
    with pytest.raises(OperatingPointError, match="xdut.vbn moved"):
        operating.check_same_sample(settled, point)


def test_same_sample_needs_every_bias_node():
    settled = {name: 0.35 for name in operating.BIAS_NODES}
    point = {name: 0.35 for name in operating.BIAS_NODES[1:]}
    with pytest.raises(OperatingPointError, match="missing"):
        operating.check_same_sample(settled, point)


# Circuit nodes and mismatch draws

@pytest.mark.parametrize("name, wanted", [("xdut.vdc", True), ("in", True), ("xdut.xbp.x4.1", True),
                                          ("xdut.xlp.xin.xp1#dbody", False), ("vsup#branch", False),
                                          ("@n.xdut.xcore.xpa.nsg13_lv_pmos[ids]", False), ("i(vmiout)", False),
                                          ("time", False), ("0", False)])
def test_circuit_nodes(name, wanted):
    assert operating.is_circuit_node(name) is wanted


DRAWS = ("@n.xdut.xcore.xpa.nsg13_lv_pmos[delvto]", "@n.xdut.xlog.xn1.nsg13_hv_nmos[delvto]")
PRINTED = ["@n.xdut.xcore.xpa.nsg13_lv_pmos[delvto] = -1.029520e-03",
           "@n.xdut.xlog.xn1.nsg13_hv_nmos[delvto] = 2.928951e-05"]


def test_draws_are_read_in_the_order_asked():
    assert operating.parse_draws(PRINTED, DRAWS) == (-1.02952e-3, 2.928951e-5)
    assert operating.parse_draws(list(reversed(PRINTED)), tuple(reversed(DRAWS))) == (2.928951e-5, -1.02952e-3)


@pytest.mark.parametrize("lines", [PRINTED[:1], PRINTED + PRINTED[:1],
                                   [PRINTED[0], "@n.xdut.xlog.xn1.nsg13_hv_nmos[delvto] = garbled"]])
def test_missing_or_garbled_draws_are_refused(lines):
    with pytest.raises(OperatingPointError):
        operating.parse_draws(lines, DRAWS)


def test_changed_draws_are_refused():
    reference = (-1.02952e-3, 2.928951e-5)
    operating.check_same_draws(reference, reference)
    for draws in ((-1.02952e-3, 2.9e-5), (2.928951e-5, -1.02952e-3), reference[:1]):
        with pytest.raises(OperatingPointError, match="changed across a reset"):
            operating.check_same_draws(reference, draws)



def _held_values(i0):
    """Values of a held point: the core diode, vdc, vdc_lp and the ten I0 units of the mirror diode."""
    from gamma import bench
    values = {bench.CORE_DIODE: -2.7e-9, "xdut.vdc": 0.35, "xdut.vdc_lp": 0.36}
    values.update({name: i0 for name in bench.I0_UNITS})
    return values


def test_a_held_point_with_its_mirrors_off_is_refused():
    from gamma import bench
    channel = bench.Channel.__new__(bench.Channel)
    channel.name, channel.temp, channel.vdd, channel.code = "test", 27.0, 0.7, 64
    print("held point at 296 pA, then one at 0.1 pA with the core running")
    assert channel._expected(_held_values(296e-12), "held point").i0 == pytest.approx(296e-12)
    with pytest.raises(OperatingPointError, match="not above 50 pA after the held point"):
        channel._expected(_held_values(0.1e-12), "held point")
