# Drain-source headroom of the saturated devices

import math
import os
import pathlib
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
TOP = "xdut"

# A gate this close to a rail is a logic level, so its device is a switch, an inverter or held off
RAIL_BAND_V = 0.02

# A leg whose drain is held at its source by a parking switch carries no current
PARKED_V = 1e-3

# Devices that are switches by design, in triode whenever they conduct. xsense grounds the start-up node
# once the core runs; the leaker's current lifts its drain to 1.5 mV at ff, 50 C with slow passives
# (make crossings).
SWITCHES = {"xdut.xcore.xsense": "start-up sense switch"}


class HeadroomError(Exception):
    pass


def cards(text):
    """Netlist lines with comments stripped and continuations joined, in lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise HeadroomError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def instance_parts(line):
    """Name, nets and subcircuit of an X card."""
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split()]
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise HeadroomError(f"instance card too short: {line!r}")
    return positional[0], positional[1:-1], positional[-1]


def subcircuits(lines):
    """Ports and X cards of each subcircuit, and the X cards at the top level."""
    bodies, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            bodies[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (bodies[current][1] if current else top).append(instance_parts(line))
    return bodies, top


def transistors(text, top=TOP):
    """Every kit transistor under the top instance, as (path, kind, drain, gate, source, cell)."""
    bodies, top_cards = subcircuits(cards(text))
    found = []

    def expand(prefix, cell, mapping):
        ports, body = bodies[cell]
        for name, nets, child in body:
            path = f"{prefix}.{name}"
            resolved = [mapping.get(net, "0" if net == "0" else f"{prefix}.{net}") for net in nets]
            if child in TRANSISTORS:
                if len(resolved) != 4:
                    raise HeadroomError(f"{path} has {len(resolved)} nets, not four")
                found.append((path, child, resolved[0], resolved[1], resolved[2], cell))
            elif child in bodies:
                child_ports = bodies[child][0]
                if len(child_ports) != len(resolved):
                    raise HeadroomError(f"{path} gives {len(resolved)} nets to {child}'s {len(child_ports)} ports")
                expand(path, child, dict(zip(child_ports, resolved)))

    matches = [card for card in top_cards if card[0] == top]
    if len(matches) != 1:
        raise HeadroomError(f"no single {top} instance at the top level")
    name, nets, cell = matches[0]
    if cell not in bodies:
        raise HeadroomError(f"no subcircuit {cell} for {top}")
    expand(name, cell, {port: ("0" if net in GROUND else net) for port, net in zip(bodies[cell][0], nets)})
    if not found:
        raise HeadroomError("no kit transistors found under the channel")
    return found


def simulated_devices(channel):
    """Every kit transistor of a channel deck as it was simulated: the deck's own lines, the netlist that
    signoff gave and the upper levels that the deck included from circuits/."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not pathlib.Path(netlist).is_file():
        raise HeadroomError(f"no netlist at SIGNOFF_NETLIST ({netlist!r})")
    text = "\n".join(channel._lines([])) + "\n" + pathlib.Path(netlist).read_text()
    return transistors(text + "".join(path.read_text() for path in channel.includes))


def voltage(state, net):
    if net in GROUND:
        return 0.0
    if net not in state:
        raise HeadroomError(f"no operating-point voltage for net {net}")
    value = state[net]
    if not math.isfinite(value):
        raise HeadroomError(f"net {net} has a non-finite voltage")
    return value


def judge(devices, state, vdd, thermal_v):
    """Drain-source voltage of each device in UT, with the reason where it is left out."""
    rail_gated = {path for path, kind, drain, gate, source, cell in devices
                  if not RAIL_BAND_V <= voltage(state, gate) <= vdd - RAIL_BAND_V}
    on_net = {}
    for path, kind, drain, gate, source, cell in devices:
        on_net.setdefault(drain, set()).add(path)
        on_net.setdefault(source, set()).add(path)

    rows = []
    for path, kind, drain, gate, source, cell in devices:
        # An extracted device names its two channel terminals in either order, so the figure is the magnitude
        # of the voltage between them, and a diode may have its gate on either
        vds = abs(voltage(state, drain) - voltage(state, source))
        parked = any(others and others <= rail_gated for others in (on_net[drain] - {path}, on_net[source] - {path}))
        if gate == drain:
            reason = "diode"
        elif drain == source:
            reason = "drain on source"
        elif path in rail_gated:
            reason = "gate at a logic level"
        elif gate == source:
            reason = "diode"
        elif path in SWITCHES:
            reason = f"switch by design: {SWITCHES[path]}"
        elif parked and vds < PARKED_V:
            reason = "drain held at its source by a switch"
        else:
            reason = ""
        rows.append((path, kind, cell, vds / thermal_v, reason))
    return rows


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def smallest(rows):
    """The judged row with the smallest drain-source voltage."""
    judged = [row for row in rows if not row[4]]
    if not judged:
        raise HeadroomError("every transistor was left out")
    for row in judged:
        if not math.isfinite(row[3]):
            raise HeadroomError(f"{row[0]} has a non-finite drain-source voltage")
    return min(judged, key=lambda row: row[3])
