#!/usr/bin/env python3
# Leakage testbench: gate current on the nodes of the I0_lp level at mid-code

import csv
import math
import sys

from gamma import trim
from gamma.bench import Channel, conditions, progress, report
from gamma.headroom import HeadroomError, simulated_devices
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

# Nodes of LOG_lp, the low-pass and EXP_out
NODES = (
    "xdut.vlpin", "xdut.xloglp.s", "xdut.xloglp.d",
    "xdut.xlp.v1", "xdut.vlpo",
    "xdut.xlp.xin.s", "xdut.xlp.xin.d", "xdut.xlp.xin.m",
    "xdut.xlp.xfb.s", "xdut.xlp.xfb.d",
    "xdut.xlp.xdmp.s", "xdut.xlp.xdmp.d", "xdut.xlp.xdmp.m",
    "xdut.xlp.xfw.s", "xdut.xlp.xfw.d", "xdut.xlp.xfw.m",
    "xdut.xlp.xref.s", "xdut.xlp.xref.d",
    "xdut.xexpo.s", "xdut.xexpo.d",
)

# Any other net inside these instances is judged too
LEVELS = ("xdut.xloglp.", "xdut.xlp.", "xdut.xexpo.")


class LeakageError(Exception):
    pass


def gate_vector(path, kind):
    """The operating-point gate current of a kit transistor, PSP's ige."""
    return f"@n.{path}.n{kind}[ige]"


def judged_nodes(devices, state, nodes=NODES, levels=LEVELS):
    """The expected nodes and every other net inside the levels, each checked against the operating point."""
    nets = {net for device in devices for net in device[2:5]}
    found = list(nodes) + sorted(net for net in nets if net.startswith(levels) and net not in nodes)
    for node in found:
        if node not in nets:
            raise LeakageError(f"node {node} is on no transistor of the netlist")
        if node not in state or not math.isfinite(state[node]):
            raise LeakageError(f"node {node} has no operating-point voltage")
    return found


def node_leaks(devices, nodes, values):
    """Net current that the gates on each node draw from it, and how many gates there are.

    PSP gives ige as the current out of a pmos gate and into an nmos gate, so a pmos counts with its sign
    turned. The kit's hv models carry no gate current, so an hv gate counts as zero.
    """
    leaks = {node: [0.0, 0] for node in nodes}
    for path, kind, drain, gate, source, cell in devices:
        if gate not in leaks:
            continue
        name = gate_vector(path, kind)
        if name not in values:
            raise LeakageError(f"no gate current for {path}")
        try:
            value = float(values[name])
        except (TypeError, ValueError):
            raise LeakageError(f"gate current of {path} is not a number: {values[name]!r}") from None
        if not math.isfinite(value):
            raise LeakageError(f"gate current of {path} is {value}")
        leaks[gate][0] += -value if kind.endswith("pmos") else value
        leaks[gate][1] += 1
    return {node: (current, count) for node, (current, count) in leaks.items()}


def largest(leaks):
    """The node with the largest leak by magnitude."""
    if not leaks:
        raise LeakageError("no nodes to judge")
    return max(leaks.items(), key=lambda item: abs(item[1][0]))


def main():
    temp, vdd = conditions()
    channel = Channel("leakage")

    # Save the gate current of every transistor on the level's nodes
    devices = simulated_devices(channel)
    gated = [device for device in devices if device[3].startswith(LEVELS) or device[3] in NODES]
    if not gated:
        raise LeakageError("no transistor has its gate on the I0_lp level")
    # Save them for one more operating point only, because with these vectors saved in the settling transients
    # ngspice returned a garbled vector name
    channel.settle(temp, vdd, trim.MID_CODE)
    channel.session.run("save " + " ".join(gate_vector(path, kind) for path, kind, *_ in gated))
    state = channel.operating_point()
    nodes = judged_nodes(devices, state)
    leaks = node_leaks(devices, nodes, state)
    progress(f"leakage: {len(gated)} gates on {len(nodes)} nodes at {temp} C, {vdd} V")

    # Keep every node's figure in the run folder
    ranked = sorted(leaks.items(), key=lambda item: -abs(item[1][0]))
    with open(channel.workdir / "leakage.csv", "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("node", "gates", "leak_pa"))
        for node, (current, count) in ranked:
            writer.writerow((node, count, f"{current * 1e12:.5f}"))
    for node, (current, count) in ranked:
        progress(f"leakage: {node} {current * 1e12:+.4f} pA from {count} gates")

    node, (current, count) = largest(leaks)
    report("leak_lp_max_pa", abs(current) * 1e12)
    print(f"leak_lp_node: {node}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, HeadroomError, LeakageError, KeyError) as error:
        print(f"leakage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
