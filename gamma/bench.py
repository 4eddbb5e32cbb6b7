# Channel testbench sessions

import os
import pathlib
import sys

import numpy as np

from gamma import measure, trim
from gamma.response import step_response, sweep_grid
from gamma.session import Session, SimulationError, find_errors, write_bench

UPPER_LEVELS = ("squarer", "bandpass", "lowpass", "gamma_channel")
TRIM_TEMP = 27.0
TRIM_VDD = 0.7
CORE_RESISTOR = 21e6
CORE_MINIMUM = 1e-9
STEP = 20e-6
UT_PER_KELVIN = 8.617e-5
SLOPE_FACTOR = 1.22

# Trim sweeps: a 20 pA step with a 100 us edge, 120 ms after each code change, recorded for 200 ms.
# A code change moves I0 by up to 40%, and the band-pass rings on it with a 13 to 18 ms envelope, so
# a shorter wait leaves that ringing in the next sweep.
SWEEP_STEP = 20e-12
SWEEP_RISE = 100e-6
SWEEP_SETTLE = 0.12
SWEEP_RECORD = 0.20
SWEEP_SLOT = 0.32
FIRST_SETTLE = 0.15

# Tolerances of every tone bench. Newton needs about 25 iterations a point at reltol 1e-5 against 3 at
# 1e-4, so tones run at 1e-4 and the floor run at 1e-5 with a tenth of the step.
OPTIONS = "reltol={reltol} vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear"

PAUSED = ("tran simulation interrupted", "simulation interrupted")

CAPACITORS = ([f"xbp.xc1_{k:02d}" for k in range(16)] + [f"xbp.xc2_{k:02d}" for k in range(4)]
              + ["xlp.xc1", "xlp.xc2"])


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def bias_lines(temp, vdd, code):
    lines = [
        f".temp {temp}",
        "* supply through a real source impedance",
        f"vsup sup 0 dc {vdd}",
        "rsup sup vdd 100",
        "xcore vdd 0 vbpc bias_core",
        "xtrim vdd 0 vbpc t0 t1 t2 t3 t4 t5 itrim bias_trim",
        "xmir vdd 0 itrim vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors",
    ]
    lines += [f"vt{bit} t{bit} 0 dc {level}" for bit, level in enumerate(code_levels(code, vdd))]
    lines += [".options reltol=1e-4 vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear", ".end"]
    return lines


def bias_levels(root, workdir, temp, vdd, code):
    """vdc and vdc_lp from the bias blocks alone, to start the state capacitors near their levels."""
    deck = write_bench(workdir / "bias_levels.sp", "* bias levels for the state capacitors",
                       bias_lines(temp, vdd, code))
    session = Session(deck)
    session.run("save v(vdc) v(vdc_lp) v(vdd) v(xcore.r)")
    session.analysis("tran 100u 30m 0 100u uic", stop=30e-3)
    core = (np.real(session.vector("v(vdd)"))[-1] - np.real(session.vector("v(xcore.r)"))[-1]) / CORE_RESISTOR
    if not core > CORE_MINIMUM:
        raise SimulationError(f"bias core current {core:.3g} A is not above 1 nA")
    return float(np.real(session.vector("v(vdc)"))[-1]), float(np.real(session.vector("v(vdc_lp)"))[-1])


def channel_lines(root, temp, vdd, code, reltol, levels, sources, pedestal_ratio=5.0):
    vdc, vdc_lp = levels
    # The low-pass output sits below vdc_lp by n UT ln(X/I0_lp), with X near five I0_lp at zero input
    lp_out = vdc_lp - SLOPE_FACTOR * UT_PER_KELVIN * (temp + 273.15) * np.log(pedestal_ratio)
    starts = [vdc] * 20 + [vdc_lp, lp_out]
    lines = [f".include {root / 'circuits' / (name + '.sp')}" for name in UPPER_LEVELS]
    lines += [
        f".temp {temp}",
        f".options {OPTIONS.format(reltol=reltol)}",
        "",
        "* supply through a real source impedance",
        f"vsup sup 0 dc {vdd}",
        "rsup sup vdd 100",
        "",
        "* channel with static trim pins, driven through 10 us edges",
        "xdut vdd 0 in iout ibp iref t0 t1 t2 t3 t4 t5 gamma_channel",
    ]
    for bit, level in enumerate(code_levels(code, vdd)):
        lines += [f"vt{bit} t{bit}s 0 dc {level}", f"rt{bit} t{bit}s t{bit} 100k", f"ct{bit} t{bit} 0 100p"]
    lines += ["", "* electrode amplifier output", *sources, "rsrc in 0 100g", "csrc in 0 1p", "",
              "* next-stage input mirrors, each with an ammeter in its source"]
    for port in ("iout", "ibp", "iref"):
        lines += [f"x{port}load {port} {port} {port}_m 0 sg13_lv_nmos w=5u l=10u", f"vm{port} {port}_m 0 dc 0"]

    # Start the state capacitors at their levels, because a log-domain state that starts at ground
    # carries an exponentially large current and takes seconds to recover
    lines += ["", "* state capacitors start at their levels"]
    lines += [f".ic v(xdut.{name}.1)={level:.5f}" for name, level in zip(CAPACITORS, starts)]
    lines += ["", ".end"]
    return lines


def sweep_source(count, start):
    """Alternating 20 pA steps, one in each trim slot, then back to zero."""
    points = [(0.0, 0.0)]
    level = 0.0
    edges = []
    for slot in range(count + 1):
        edge = start + slot * SWEEP_SLOT + SWEEP_SETTLE if slot < count else start + count * SWEEP_SLOT
        new = SWEEP_STEP if (slot % 2 == 0 and slot < count) else 0.0
        points += [(edge, level), (edge + SWEEP_RISE, new)]
        edges.append((edge, new - level))
        level = new
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"istep in 0 pwl({text})", edges[:count]


class Channel:
    """One channel deck in one ngspice session, run as one transient paused at each step."""

    def __init__(self, temp, vdd, code, sources, floor=None, workdir=None, name="channel", step=STEP):
        if floor is None:
            floor = os.environ.get("GAMMA_FLOOR") == "1"
        self.root = pathlib.Path.cwd()
        self.workdir = pathlib.Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
        self.step = step / 10 if floor else step
        self.temp, self.vdd, self.code = temp, vdd, code
        levels = bias_levels(self.root, self.workdir, temp, vdd, code)
        progress(f"vdc {levels[0]:.4f} V, vdc_lp {levels[1]:.4f} V at {temp} C and {vdd} V")
        deck = write_bench(self.workdir / f"{name}.sp", "* gamma channel testbench",
                           channel_lines(self.root, temp, vdd, code, 1e-5 if floor else 1e-4, levels, sources))
        self.session = Session(deck)
        self.session.run("save v(vdd) v(xdut.xcore.r) i(vmiout) i(vmibp) i(vmiref)")
        self.now = 0.0
        self.plot = None

    def set_code(self, code):
        for bit, level in enumerate(code_levels(code, self.vdd)):
            self.session.alter(f"vt{bit}", f"dc={level}")
        self.code = code

    def _command(self, text):
        lines = self.session.engine.command(text)
        self.session.log.extend(lines)
        # A stop breakpoint reports an interrupted transient, which is the pause asked for
        errors = [line for line in find_errors(lines) if line.strip().lower() not in PAUSED]
        if errors:
            raise SimulationError(f"ngspice reported: {errors[0].strip()}")

    def run_until(self, end, total):
        """Advance the one transient to `end`, checking it as a finished analysis would be checked."""
        self.session.run("delete all")
        self.session.run(f"stop when time > {end}")
        if self.plot is None:
            previous = self.session.engine.current_plot()
            seen = set(self.session.engine.seen_plots)
            self._command(f"tran {self.step} {total} 0 {self.step} uic")
            plot = self.session.engine.current_plot()
            if not plot or plot == previous or plot in seen:
                raise SimulationError(f"transient made no new plot (current plot {plot!r})")
            self.session.engine.seen_plots.add(plot)
            self.plot = plot
        else:
            self._command("resume")
            if self.session.engine.current_plot() != self.plot:
                raise SimulationError("the transient resumed into another plot")
        time = np.real(self.session.vector("time"))
        if time[-1] < end:
            raise SimulationError(f"transient stopped at {time[-1]:.6g} s before {end:.6g} s")
        for name in ("i(vmiout)", "i(vmibp)", "i(vmiref)"):
            if not np.all(np.isfinite(np.real(self.session.vector(name)))):
                raise SimulationError(f"{name} has non-finite values")
        core = (np.real(self.session.vector("v(vdd)"))[-1]
                - np.real(self.session.vector("v(xdut.xcore.r)"))[-1]) / CORE_RESISTOR
        if not core > CORE_MINIMUM:
            raise SimulationError(f"bias core current {core:.3g} A is not above 1 nA")
        self.now = float(time[-1])
        return time

    def record(self, port, start, stop=None):
        time = np.real(self.session.vector("time"))
        values = np.real(self.session.vector(f"i(vm{port})"))
        keep = (time >= start) & (time <= (stop if stop is not None else time[-1]))
        return time[keep], values[keep]


def trim_in_session(channel, total, start=FIRST_SETTLE, sweeps=3):
    """Run the trim procedure on step responses of the test port, one slot per sweep."""
    _, edges = sweep_source(sweeps, start)
    # The fit takes 0.6 to 1.7 times the phase-zero frequency of a wide sweep, where the parasitic poles of
    # the input node and the expanders leave the response within a few percent of a biquad
    grid = sweep_grid(10.0, 320.0, 60)
    slot = {"index": 0}

    def measure_code(code):
        index = slot["index"]
        if index >= len(edges):
            raise trim.TrimError("trim asked for more sweeps than the testbench holds")
        progress(f"trim sweep {index} at code {code}")
        channel.set_code(code)
        edge, amplitude = edges[index]
        channel.run_until(edge + SWEEP_RECORD, total)
        time, values = channel.record("ibp", edge - 0.01)
        slot["index"] += 1
        response = step_response(time, values, edge, SWEEP_RISE, amplitude, SWEEP_RECORD - 1e-3, grid)

        # Keep each sweep in the run folder beside the deck
        np.savetxt(channel.workdir / f"sweep_{index}_code_{code}.csv",
                   np.column_stack([grid, response.real, response.imag]),
                   delimiter=",", header="freq_hz,re,im", comments="")
        return trim.sweep_window(grid, response)

    # The first slot starts at code 32 from the deck, so only later slots change the pins
    channel.run_until(start, total)
    result = trim.trim(measure_code)
    channel.set_code(result.code)
    end = start + sweeps * SWEEP_SLOT
    if channel.now < end:
        channel.run_until(end, total)
    return result


def mean_over(channel, port, start, stop, tone_hz, periods):
    """Mean of a port current over the whole periods that end at `stop`."""
    # Take a margin before the window, because a sample rarely falls exactly on its start
    time, values = channel.record(port, start - 0.2 * (stop - start), stop)
    return measure.settled_output(time, values, tone_hz, 0.0, periods=periods)


def trimmed_channel(name, sources_after, after_length, step=STEP):
    """Trim at 27 C and 0.7 V, then hand back a channel at the run's conditions with the trimmed code.

    At the trim conditions the same transient goes on. Elsewhere a second deck with the same seed and the
    same device order is loaded. A reload of one deck with the same seed repeats its agauss draws; that the
    kit's mismatch draws also repeat across the two decks is not checked yet.
    """
    temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
    vdd = float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))
    step_source, _ = sweep_source(3, FIRST_SETTLE)
    trim_end = FIRST_SETTLE + 3 * SWEEP_SLOT
    if abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9:
        begin = trim_end
        total = begin + after_length + 0.01
        channel = Channel(temp, vdd, trim.MID_CODE, [step_source] + sources_after(begin), name=name, step=step)
        result = trim_in_session(channel, total)
        return channel, result, begin, total
    first = Channel(TRIM_TEMP, TRIM_VDD, trim.MID_CODE, [step_source], name=name + "_trim", step=step)
    result = trim_in_session(first, trim_end + 0.01)
    begin = 0.0
    total = after_length + 0.01
    channel = Channel(temp, vdd, result.code, sources_after(begin), name=name, step=step)
    return channel, result, begin, total
