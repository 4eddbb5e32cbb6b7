#!/usr/bin/env python3
# Power-up testbench: supply ramp from 0 V until iout holds its zero-input level

import re
import sys

import numpy as np

from gamma import measure, operating, trim
from gamma.measure import band_entry
from gamma.bench import CORE_DIODE, STEP, Channel, code_levels, conditions, progress, report, trim_channel
from gamma.operating import OperatingPointError
from gamma.session import Session, SimulationError, find_errors, write_bench

RAMP = 10e-6
BAND = 0.05

# The record is checked every 50 ms and ends once iout has stayed in the band for 0.3 s, ten time
# constants of the 5 Hz low-pass. It gives up at 4 s of simulated time.
SEGMENT = 0.05
HOLD = 0.3
RECORD = 4.0

# Cap the time points at ten per maximum step over the whole record. If the core stays off, every node sits
# near 0 V and an abstol of 1e-17 A shrinks the step below a picosecond without ngspice stopping (Design
# notes, The start-up bench runs at an abstol of 1 fA), so the cap ends such a run.
POINTS = int(10 * RECORD / STEP)

# A second tran would start again from 0 V, so each segment ends at a stop condition and resume carries the
# same plot on. ngspice prints these lines at each pause.
PAUSE_LINES = ("doAnalyses: pause requested", "tran simulation interrupted", "simulation interrupted")


class PowerUp(Channel):
    """The channel deck with its supply ramped from 0 V and every node starting at 0 V."""

    def _ramp_lines(self):
        lines = self._lines([])
        supply = [index for index, line in enumerate(lines) if line.split()[:1] == ["vsup"]]
        if len(supply) != 1:
            raise SimulationError(f"expected one vsup line in the channel deck, found {len(supply)}")
        lines[supply[0]] = f"vsup sup 0 pwl(0 0 {RAMP:g} {self.vdd:.6g})"
        return lines

    def _command(self, text):
        """Run a transient command that may pause at a stop condition, and refuse any error."""
        lines = self.session.engine.command(text)
        self.session.log.extend(lines)
        errors = [line for line in find_errors(lines) if line.strip() not in PAUSE_LINES]
        if errors:
            raise SimulationError(f"'{text}' failed: {errors[0].strip()}")
        if any("condition met: stop  after" in line for line in lines):
            raise SimulationError(f"power-up record used its {POINTS} time points before {RECORD:g} s")
        return lines

    def _stops(self):
        """Numbers of the stop conditions in force."""
        lines = self.session.run("status")
        return [match[1] for line in lines if (match := re.match(r"\s*(\d+)\s+stop when", line))]

    def power_up(self, target):
        """Ramp the supply and record iout until it has held the band around target for HOLD."""
        deck = write_bench(self.workdir / f"{self.name}_ramp.sp", "* gamma channel power-up testbench",
                           self._ramp_lines())
        if self.session is not None:
            self.session.engine.command("remcirc")
        self.session = Session(deck)
        self.session.run(f"option temp={self.temp}")

        # Hold the trim sources at the code's levels from the start
        # Unlike the settling transient, the pins get no .ic, so they charge from 0 V through their own
        # 10 us RC while the supply ramps.
        for bit, level in enumerate(code_levels(self.code, self.vdd)):
            self.session.alter(f"vt{bit}", f"dc={level}")

        # Save only iout and the core current, with the point cap as a standing stop
        self.session.run(f"save i(vmiout) {CORE_DIODE}")
        self.session.run(f"stop after {POINTS}")

        # Start with every node at 0 V and resume one segment at a time
        checkpoint = SEGMENT
        self.session.run(f"stop when time > {checkpoint:g}")
        seen = set(self.session.engine.plots())
        progress(f"{self.name}: supply ramp to {self.vdd} V at {self.temp} C, code {self.code}, "
                 f"up to {RECORD:g} s in {SEGMENT * 1e3:g} ms segments")
        self._command(f"tran {self.step} {RECORD} 0 {self.step} uic")
        plot = self.session.engine.current_plot()
        if plot is None or plot in seen:
            raise SimulationError("power-up transient made no new plot")
        while True:
            time = np.real(self.session.vector("time"))
            current = np.real(self.session.vector("i(vmiout)"))
            if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
                raise SimulationError("power-up record has non-finite values")
            end = float(time[-1])
            entry = band_entry(time, current, target, BAND)
            held = "outside the band" if entry is None else f"in the band since {entry * 1e3:.1f} ms"
            progress(f"{self.name}: {end:.3f} s, iout {current[-1] * 1e12:.2f} pA, {held}")

            # Stop once the band has been held, or fail at the end of the record
            if entry is not None and end - entry >= HOLD:
                break
            if end >= RECORD * (1 - 1e-9):
                raise measure.MeasurementError(f"iout has not held {100 * BAND:g} % of {target * 1e12:.2f} pA "
                                               f"for {HOLD:g} s by the end of the {RECORD:g} s record")
            if end < checkpoint:
                raise SimulationError(f"power-up transient stopped at {end:.6g} s before {checkpoint:g} s")

            # Move the checkpoint on and resume
            self.session.run("delete " + " ".join(self._stops()))
            checkpoint += SEGMENT
            self.session.run(f"stop when time > {checkpoint:g}")
            self._command("resume")
            if self.session.engine.current_plot() != plot:
                raise SimulationError("resume left the power-up plot")

        # Keep the record in the run folder beside the deck
        core = np.real(self.session.vector(CORE_DIODE))
        np.savetxt(self.workdir / f"{self.name}_record.csv", np.column_stack([time, current, np.abs(core)]),
                   delimiter=",", header="time_s,iout_a,core_a", comments="", fmt="%.9g")
        core = abs(float(core[-1]))
        return {"entry": entry, "end": end, "iout": float(current[-1]), "core": core, "points": time.size}


def main():
    # Trim at 27 C and 0.7 V, then settle at the run's conditions with that code
    channel = PowerUp("powerup")
    result = trim_channel(channel)
    temp, vdd = conditions()
    if (channel.temp, channel.vdd, channel.code) != (temp, vdd, result.code):
        channel.set_point(temp, vdd, result.code)
    report("trim_code", result.code)

    # Take the zero-input output from the operating point
    zero = channel.state["iout"]
    if not zero > 0:
        raise OperatingPointError(f"zero-input iout {zero:.4g} A is not positive")
    report("zero_out_pa", zero * 1e12)

    # Power up and check that the core is still on at the end
    record = channel.power_up(zero)
    if not record["core"] > operating.CORE_MINIMUM:
        raise OperatingPointError(f"bias core current {record['core']:.3g} A at the end of the record "
                                  "is not above 1 nA")
    report("powerup_ms", record["entry"] * 1e3)
    report("final_out_pa", record["iout"] * 1e12)
    report("final_error_pct", 100 * (record["iout"] - zero) / zero)
    report("record_s", record["end"])
    report("record_points", record["points"])
    report("core_na", record["core"] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError) as error:
        print(f"powerup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
