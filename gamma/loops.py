# Loop gain by double injection

import dataclasses
import math
import re

import numpy as np

PROBE_SUFFIX = "_loopcut"

# Series resistor of the break. Its 1 kOhm against a feedback gate of tens of fF puts its pole above 1 GHz.
CUT_OHMS = 1e3


class LoopError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    header: list
    body: list


@dataclasses.dataclass(frozen=True)
class Follower:
    """A flipped follower: the input device's drain drives the gate of the device that feeds its source."""
    cell: str
    index: int
    input_device: str
    feedback_device: str
    drain: str


@dataclasses.dataclass(frozen=True)
class Loop:
    path: str
    follower: Follower

    @property
    def voltage_source(self):
        return f"i.{self.path}.ivcut{self.follower.index}"

    @property
    def current_source(self):
        return f"i.{self.path}.icut{self.follower.index}"

    @property
    def load_node(self):
        return f"{self.path}.cut{self.follower.index}_x"

    @property
    def driver_node(self):
        return f"{self.path}.{self.follower.drain}"

    @property
    def name(self):
        return f"{self.path} ({self.follower.cell}, {self.follower.feedback_device} gate)"


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {current.name} has no .ends")
            current = Subcircuit(words[1], words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise LoopError(".ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise LoopError(f"subcircuit {current.name} has no .ends")
    return found


def instance(line):
    """Name, nodes and cell of an x line (parameters dropped)."""
    words = line.split()
    if not words or not words[0].startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise LoopError(f"instance line has no cell: {line}")
    return words[0], plain[:-1], plain[-1]


def followers(subcircuit, devices=("sg13_",)):
    """Every flipped follower among the transistors of one subcircuit."""
    transistors = {}
    for line in subcircuit.body:
        parsed = instance(line)
        if parsed and parsed[2].startswith(devices) and len(parsed[1]) == 4:
            transistors[parsed[0]] = parsed[1]
    found = []
    for name, (drain, gate, source, _) in transistors.items():
        for other, (other_drain, other_gate, _, _) in transistors.items():
            if other != name and other_gate == drain and other_drain == source and drain != source:
                found.append(Follower(subcircuit.name, len(found) + 1, name, other, drain))
    return found


def probe_cell(subcircuit, loops):
    """A copy of a leaf cell with each feedback gate fed through a probe pair from its drain node."""
    body = []
    gates = {loop.feedback_device: loop for loop in loops}
    for line in subcircuit.body:
        parsed = instance(line)
        if parsed and parsed[0] in gates:
            loop = gates[parsed[0]]
            words = line.split()
            if words[2] != loop.drain:
                raise LoopError(f"{subcircuit.name}.{parsed[0]}: gate {words[2]} is not {loop.drain}")
            words[2] = f"cut{loop.index}_x"
            line = " ".join(words)
        body.append(line)

    # Break each loop with a resistor that a Norton current source turns into the series voltage probe
    # A zero-volt source would carry only the gate leakage, whose branch current Newton cannot settle
    # to abstol, so the probed channel would have no operating point.
    for loop in loops:
        body.append(f"rcut{loop.index} cut{loop.index}_x {loop.drain} {CUT_OHMS:g}")
        body.append(f"ivcut{loop.index} {loop.drain} cut{loop.index}_x dc 0 ac 0")
        body.append(f"icut{loop.index} 0 cut{loop.index}_x dc 0 ac 0")
    return Subcircuit(subcircuit.name + PROBE_SUFFIX, subcircuit.header, body)


def probe_netlist(text, top, instance_name):
    """Probe copies of every level under top, and every follower loop by its instance path."""
    cells = subcircuits(text)
    if top not in cells:
        raise LoopError(f"no subcircuit {top}")
    leaves = {name: followers(cell) for name, cell in cells.items()}
    leaves = {name: found for name, found in leaves.items() if found}
    if not leaves:
        raise LoopError("no flipped follower in any subcircuit")

    # Mark every level that holds a follower at any depth
    holds = {}

    def holds_follower(name, trail=()):
        if name in holds:
            return holds[name]
        if name in trail:
            raise LoopError(f"subcircuit {name} instantiates itself")
        result = name in leaves
        for line in cells[name].body:
            parsed = instance(line)
            if parsed and parsed[2] in cells and holds_follower(parsed[2], trail + (name,)):
                result = True
        holds[name] = result
        return result

    if not holds_follower(top):
        raise LoopError(f"{top} holds no flipped follower")

    # Rename the marked cells in copies of the marked levels
    copies = []
    for name in sorted(holds):
        if not holds[name]:
            continue
        cell = cells[name]
        if name in leaves:
            cell = probe_cell(cell, leaves[name])
        body = []
        for line in cell.body:
            parsed = instance(line)
            if parsed and holds.get(parsed[2]):
                words = line.split()
                words[words.index(parsed[2])] = parsed[2] + PROBE_SUFFIX
                line = " ".join(words)
            body.append(line)
        copies.append(Subcircuit(name + PROBE_SUFFIX, cell.header, body))

    # List the loops by instance path
    loops = []

    def walk(name, path):
        for follower in leaves.get(name, ()):
            loops.append(Loop(path, follower))
        for line in cells[name].body:
            parsed = instance(line)
            if parsed and holds.get(parsed[2]):
                walk(parsed[2], f"{path}.{parsed[0]}")

    walk(top, instance_name)
    text = "\n".join(f".subckt {cell.name} {' '.join(cell.header)}\n" + "\n".join(cell.body) + f"\n.ends {cell.name}"
                     for cell in copies)
    return text + "\n", loops


def return_ratio(voltage_load, voltage_driver, current_probe, current_load_source=1.0):
    """True return ratio from the two injections at one break (Middlebrook, Tian).

    voltage_load and voltage_driver are the node voltages on the gate side and the drain side of the
    break while a series voltage alone is injected. current_probe is the current through the break, from
    the gate side to the drain side, while current_load_source alone is injected into the gate side.
    """
    voltage_load = np.asarray(voltage_load, dtype=complex)
    voltage_driver = np.asarray(voltage_driver, dtype=complex)
    current_probe = np.asarray(current_probe, dtype=complex)
    if not (voltage_load.shape == voltage_driver.shape == current_probe.shape) or voltage_load.ndim != 1:
        raise LoopError("injection records must be 1-D arrays of equal length")
    for record in (voltage_load, voltage_driver, current_probe):
        if not np.all(np.isfinite(record)):
            raise LoopError("injection record has non-finite values")
    into_load = current_load_source - current_probe
    if np.any(voltage_load == 0) or np.any(into_load == 0):
        raise LoopError("injection record has a zero denominator")

    # Voltage ratio, current ratio, then the double-injection combination
    voltage_ratio = -voltage_driver / voltage_load
    current_ratio = current_probe / into_load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("double-injection combination is singular")
    return (voltage_ratio * current_ratio - 1) / denominator


@dataclasses.dataclass(frozen=True)
class Margin:
    phase_margin_deg: float
    crossover_hz: float
    dc_gain: float


def phase_margin(freq, ratio):
    """Smallest phase margin over every unity crossing of a return ratio (closed loop 1/(1 + T))."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq.ndim != 1 or freq.shape != ratio.shape or freq.size < 10:
        raise LoopError("return ratio needs at least 10 points on a matching frequency grid")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(ratio))):
        raise LoopError("return ratio has non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies are not positive and strictly increasing")

    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise LoopError(f"return ratio is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, so the probe is not in a loop")
    if magnitude[-1] >= 1:
        raise LoopError(f"return ratio is still {magnitude[-1]:.3g} at {freq[-1]:.3g} Hz, past the sweep")

    # Interpolate each crossing in log frequency and log magnitude, and take the phase there in (-180, 180]
    # The break also lies on the filters' own loops, so the phase below crossover carries their turns too.
    logs = np.log(magnitude)
    phase = np.angle(ratio)
    margins = []
    for index in np.nonzero(np.sign(logs[:-1]) != np.sign(logs[1:]))[0]:
        fraction = logs[index] / (logs[index] - logs[index + 1])
        crossing = math.exp(math.log(freq[index]) + fraction * (math.log(freq[index + 1]) - math.log(freq[index])))
        turn = math.remainder(phase[index + 1] - phase[index], 2 * math.pi)
        angle = math.degrees(math.remainder(phase[index] + fraction * turn, 2 * math.pi))
        margins.append((180.0 - abs(angle), crossing))
    worst = min(margins)
    return Margin(worst[0], worst[1], float(magnitude[0]))


def worst_loop(margins):
    """The loop with the smallest phase margin, from a mapping of loop name to Margin."""
    if not margins:
        raise LoopError("no loop was measured")
    name = min(margins, key=lambda key: margins[key].phase_margin_deg)
    return name, margins[name]
