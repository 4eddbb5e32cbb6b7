#!/usr/bin/env python3
# Flipped-follower loop gains at the channel's operating point

import os
import pathlib
import sys

import numpy as np

from gamma import loops, operating, trim
from gamma.bench import Channel, conditions, progress, report
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

TOP = "gamma_channel"
INSTANCE = "xdut"
START_HZ = 0.1
STOP_HZ = 1e9
PER_DECADE = 50


class ProbedChannel(Channel):
    """The whole channel with a probe pair at every follower's feedback gate, all idle at zero."""

    def __init__(self, name):
        super().__init__(name)

        # Copy every level that holds a follower, with its probes, into the run folder
        netlist = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text() \
            if os.environ.get("SIGNOFF_NETLIST") else ""
        text = netlist + "".join(path.read_text() for path in self.includes)
        probes, self.loops = loops.probe_netlist(text, TOP, INSTANCE)
        path = self.workdir / "probed_levels.sp"
        path.write_text("* Probe copies of the channel levels\n" + probes)
        self.includes = [*self.includes, path]

    def _lines(self, extra):
        lines = super()._lines(extra)
        for number, line in enumerate(lines):
            words = line.split()
            if words and words[0] == INSTANCE:
                if words[-1] != TOP:
                    raise SimulationError(f"the channel instance is not a {TOP}: {line}")
                lines[number] = " ".join(words[:-1] + [TOP + loops.PROBE_SUFFIX])
        return lines


def sweep(channel):
    session = channel.session
    mark = len(session.log)
    session.analysis(f"ac dec {PER_DECADE} {START_HZ} {STOP_HZ}", stop=STOP_HZ)

    # The sweep takes its own operating point, which must come from Newton too
    operating.check_newton(session.log[mark:])
    return np.real(session.vector("frequency"))


def measure(channel, loop):
    session = channel.session

    def voltages():
        return (np.asarray(session.vector(f"v({loop.load_node})"), dtype=complex),
                np.asarray(session.vector(f"v({loop.driver_node})"), dtype=complex))

    # Inject 1 V in series through the break resistor
    session.alter(loop.voltage_source, f"acmag={1 / loops.CUT_OHMS:g}")
    freq = sweep(channel)
    load, driver = voltages()
    session.alter(loop.voltage_source, "acmag=0")

    # Inject 1 A into the gate side
    session.alter(loop.current_source, "acmag=1")
    if not np.array_equal(sweep(channel), freq):
        raise SimulationError(f"{loop.path}: the two injection sweeps differ in frequency")
    gate_side, drain_side = voltages()
    current = (gate_side - drain_side) / loops.CUT_OHMS
    session.alter(loop.current_source, "acmag=0")

    ratio = loops.return_ratio(load, driver, current)

    # Keep each return ratio in the run folder
    np.savetxt(channel.workdir / f"loop_{loop.path.replace('.', '_')}.csv",
               np.column_stack([freq, ratio.real, ratio.imag]), delimiter=",", header="freq_hz,re,im", comments="")
    return loops.phase_margin(freq, ratio)


def main():
    temp, vdd = conditions()
    channel = ProbedChannel("loops")
    progress(f"loops: {len(channel.loops)} follower loops in the channel")
    channel.settle(temp, vdd, trim.MID_CODE)

    # Keep the input quiet, then break one loop at a time
    channel.session.alter("isig", "ac=0")
    margins = {}
    for loop in channel.loops:
        margin = measure(channel, loop)
        margins[loop.name] = margin
        progress(f"loops: {loop.name}: loop gain {margin.dc_gain:.3g}, crossover {margin.crossover_hz:.4g} Hz, "
                 f"phase margin {margin.phase_margin_deg:.1f} deg")

    name, worst = loops.worst_loop(margins)
    report("pm_min_deg", worst.phase_margin_deg)
    print(f"pm_min_loop: {name} at {worst.crossover_hz:.4g} Hz", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, loops.LoopError) as error:
        print(f"loops bench failed: {error}", file=sys.stderr)
        sys.exit(1)
