# Operating point checks

import dataclasses
import math

# ngspice falls back to these when Newton fails from the node sets, and the fallback lands in the
# collapsed state, so any of them voids the point
FALLBACKS = ("gmin stepping", "source stepping", "transient op")

# Bias nodes, which settle early in the settling transient, so that its end and an operating point of one
# mismatch sample agree on them to well under a millivolt. vdc_lp at fast_hot once moved 2.5 mV after 50 ms,
# and the channel then settles for longer.
BIAS_NODES = ("xdut.vbn", "xdut.vbpc", "xdut.vdc", "xdut.vdc_lp")
SAME_SAMPLE_V = 1e-3

CORE_MINIMUM = 1e-9
VDC_BAND_V = 0.01
I0_BAND = (0.5, 2.0)


class OperatingPointError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Expected:
    """What the bias blocks alone give at the same conditions and code."""
    vdc: float
    vdc_lp: float
    i0: float


def is_circuit_node(name):
    """A vector of a circuit node's voltage, not a device-internal node, a branch current or the scale."""
    return not ("#" in name or name.lower() in ("0", "gnd", "time") or name.startswith(("i(", "@"))
                or name.endswith("branch"))


def nodeset_lines(values):
    """A .nodeset card for every circuit node of a transient's last point."""
    lines = []
    for name, value in values.items():
        if not is_circuit_node(name):
            continue
        if not math.isfinite(value):
            raise OperatingPointError(f"node {name} ends the settling transient at {value!r}")
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise OperatingPointError("the settling transient gave no node voltages")
    return lines


def check_newton(lines, fallbacks=FALLBACKS):
    """Refuse an operating point that ngspice reached through one of its fallbacks."""
    for line in lines:
        if any(pattern in line.lower() for pattern in fallbacks):
            raise OperatingPointError(f"operating point was not reached by Newton: {line.strip()}")


def check_working_state(state, expected):
    """Refuse a point that is not the working state: core off, level off its band, or ibp far from I0."""
    for name in ("core", "vdc", "ibp"):
        if name not in state or not math.isfinite(state[name]):
            raise OperatingPointError(f"operating point has no finite {name}")
    if not state["core"] > CORE_MINIMUM:
        raise OperatingPointError(f"bias core current {state['core']:.3g} A is not above 1 nA")
    if abs(state["vdc"] - expected.vdc) > VDC_BAND_V:
        raise OperatingPointError(f"vdc {state['vdc']:.4f} V is off the bias blocks' {expected.vdc:.4f} V")
    low, high = I0_BAND
    if not low * expected.i0 < state["ibp"] < high * expected.i0:
        raise OperatingPointError(f"ibp {state['ibp']:.3g} A is not near I0 = {expected.i0:.3g} A")


def check_same_sample(settled, point, nodes=BIAS_NODES, tolerance=SAME_SAMPLE_V):
    """The transient's end and the operating point must be one mismatch sample: its bias nodes agree."""
    for name in nodes:
        if name not in settled or name not in point:
            raise OperatingPointError(f"bias node {name} is missing")
        if abs(settled[name] - point[name]) > tolerance:
            raise OperatingPointError(f"bias node {name} moved {1e3 * (point[name] - settled[name]):.3f} mV "
                                      "between the settling transient and the operating point")


def parse_draws(lines, names):
    """Values of the devices' mismatch parameters from ngspice's print lines, one line a name, in order."""
    values = []
    for name in names:
        found = [line for line in lines if line.strip().lower().startswith(name.lower())]
        if len(found) != 1:
            raise OperatingPointError(f"no single printed value of {name}")
        try:
            values.append(float(found[0].split("=", 1)[1]))
        except (IndexError, ValueError):
            raise OperatingPointError(f"unreadable value of {name}: {found[0].strip()!r}")
    return tuple(values)


def check_same_draws(reference, draws):
    """A reset of the deck must keep the mismatch sample: every fingerprint value exactly as at the load."""
    if len(reference) != len(draws) or any(a != b for a, b in zip(reference, draws)):
        raise OperatingPointError(f"the mismatch draws changed across a reset: {reference} against {draws}")

