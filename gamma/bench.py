# Channel testbench sessions

import math
import os
import pathlib
import re
import sys

import numpy as np

from gamma import measure, noise, operating, trim
from gamma.behaviour import isolated
from gamma.operating import Expected, OperatingPointError
from gamma.session import Session, SimulationError, write_bench

TRIM_BITS = 7
UPPER_LEVELS = ("squarer", "bandpass", "lowpass", "gamma_channel")
TRIM_TEMP = 27.0
TRIM_VDD = 0.7
UT_PER_KELVIN = 8.617e-5
SLOPE_FACTOR = 1.22

# Tone benches take a 40 us step at reltol 1e-4, which is checked by the floor run (make floor) at 1e-5 and a
# tenth of the step against a tenth of each figure's tolerance (Numerical floor, in doc/). At 1e-5 the
# operating point from the node sets needs more than ngspice's default 100 Newton iterations, hence itl1.
STEP = 40e-6
OPTIONS = "reltol={reltol} vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear itl1=500"

# Settling transients ahead of each operating point, tried in turn. They only have to bring every node
# into Newton's reach from the capacitor levels, not to settle the low-pass, and 50 ms is enough for most
# mismatch samples. They take a step five times the tones', since no figure is read from them.
SETTLE = (0.05, 0.2, 0.6)

# The held point that gives the bias levels runs at no tighter a reltol than this
HELD_RELTOL = 1e-4

# I0 at mid-code is 296 pA at tt, 27 C and 0.7 V, and code 0 sets 0.46 of the mid-code current; a bias
# point below this has its mirrors off
I0_MINIMUM = 50e-12
SETTLE_STEP = 100e-6

# A transient of the whole deck gives the bias levels at a new condition or code. The trim's unit line and
# the mirror line charge their gates from nanoamperes, and vdc has a 20 pF filter, so the bias takes tens of
# milliseconds to settle (vdc within 1 mV in 60 ms at slow_cold).
BIAS_TIME = 80e-3
DEFAULT_LEVEL = 0.35

# Analyses that list a deck's nodes, tried in turn. An operating point of the channel falls through every one
# of ngspice's fallbacks before it makes a plot, so a 2 ns uic transient comes first.
NODE_LISTING = ("tran 1n 2n uic", "op")

# Trim sweeps of the test port
SWEEP_START_HZ = 10.0
SWEEP_STOP_HZ = 320.0
SWEEP_PER_DECADE = 60

CORE_DIODE = "@n.xdut.xcore.xpa.nsg13_lv_pmos[ids]"

# The ten I0 units of the mirror diode carry the trimmed current
I0_UNITS = tuple(f"@n.xdut.xmir.xdn{unit}.nsg13_hv_nmos[ids]" for unit in range(1, 11))

# Mismatch draws of one device of each kind, read after every reset of the deck
FINGERPRINT = ("@n.xdut.xcore.xpa.nsg13_lv_pmos[delvto]", "@n.xdut.xlog.xn1.nsg13_hv_nmos[delvto]",
               "@n.xdut.xlog.xp3.nsg13_hv_pmos[delvto]")
PORTS = ("iout", "ibp", "iref")


class FirstPointError(OperatingPointError):
    """The first point of a transient from the operating point is not that point."""


def i0_of(values):
    """I0, a tenth of the trimmed current through the mirror diode's ten units."""
    missing = [name for name in I0_UNITS if name not in values]
    if missing:
        raise SimulationError(f"no current of the I0 unit {missing[0]}")
    return abs(sum(values[name] for name in I0_UNITS)) / 10


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def conditions():
    """The run's temperature and supply, as signoff sets them."""
    return float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP)), float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))


def floor_run():
    return os.environ.get("GAMMA_FLOOR") == "1"


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


def netlist_subcircuits(text):
    """Bodies of the subcircuits in a netlist, by lower-case name."""
    bodies = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        bodies[match[1].lower()] = (match[2].split(), match[3])
    return bodies


def state_capacitors(text, levels=("bandpass", "lowpass")):
    """The internal node and top-plate net of each cap_cmim in the band-pass and the low-pass."""
    found = []
    subcircuits = netlist_subcircuits(text)
    for level, instance in (("bandpass", "xdut.xbp"), ("lowpass", "xdut.xlp")):
        if level not in levels:
            continue
        if level not in subcircuits:
            raise SimulationError(f"no {level} subcircuit in the channel's netlists")
        _, body = subcircuits[level]
        for line in body.splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].lower().startswith("x") and "cap_cmim" in (word.lower() for word in words):
                # A drawn array's dummy units have both plates on ground and hold no state
                if words[1].lower() in ("gnd", "0"):
                    continue
                found.append((level, f"{instance}.{words[0].lower()}.1", words[1].lower()))
    if not found:
        raise SimulationError("no state capacitors found in the band-pass and low-pass")
    return found


def _list_nodes(deck):
    """Circuit node names of a deck, from the first analysis of NODE_LISTING that makes a plot holding any (run
    in a child process).

    Only the names are kept, so a run that ngspice ended with warnings, through its fallbacks or cut short
    still serves. The transient stops on a time step too small at the floating output pins of the band-pass
    fixture, and its plot still names every node there.
    """
    session = Session(deck)
    for command in NODE_LISTING:
        before = set(session.engine.plots())
        session.engine.command(command)
        plot = session.engine.current_plot()
        if not plot or plot in before:
            continue
        names = [name for name in session.engine.vector_names(plot) if operating.is_circuit_node(name)]
        if names:
            return names
    raise SimulationError(f"neither {' nor '.join(repr(command) for command in NODE_LISTING)} listed a circuit node")


class Channel:
    """One channel deck, loaded once and held at its DC operating point at each condition and code.

    The supply, the trim pins, the start levels of the state capacitors and a node set on every circuit node
    are parameters of the one deck, changed with alterparam and reset, so that every analysis of a run sees
    the mismatch sample of that one load. A fingerprint of the kit's mismatch draws is read after every reset
    and must not change.

    The device under test is xdut, a gamma_channel unless a fixture subcircuit with the same ports
    (vdd gnd in iout ibp iref t0 to t6) and the same instance names inside is given.
    """

    def __init__(self, name, workdir=None, floor=None, levels=UPPER_LEVELS, fixture=None, filters=None, probes=()):
        self.root = pathlib.Path.cwd()
        self.workdir = pathlib.Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
        self.name = name
        self.floor = floor_run() if floor is None else floor
        self.step = STEP / 10 if self.floor else STEP
        self.settle_step = SETTLE_STEP / 10 if self.floor else SETTLE_STEP
        self.reltol = 1e-5 if self.floor else 1e-4
        self.own_reltol = self.reltol

        # Take the upper levels from circuits/ unless the netlist already holds them (a drawn block)
        netlist = pathlib.Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text() \
            if os.environ.get("SIGNOFF_NETLIST") else ""
        given = netlist_subcircuits(netlist)
        self.includes = [self.root / "circuits" / f"{level}.sp" for level in levels if level not in given]
        self.fixture = fixture.splitlines() if fixture else []
        self.top = netlist_subcircuits(fixture).popitem()[0] if fixture else "gamma_channel"
        text = netlist + "".join(path.read_text() for path in self.includes) + (fixture or "")
        self.capacitors = state_capacitors(text, filters or ("bandpass", "lowpass"))
        self.probes = tuple(probes)
        self.session = None
        self.nodes = []
        self.fingerprint = None
        self.temp, self.vdd, self.code = TRIM_TEMP, TRIM_VDD, trim.MID_CODE
        self.levels = {}
        self.zero_by_code = {}
        self.points = {}
        self.expected = None
        self.state = None

    def _pins(self, ramp=False):
        """Supply and trim pin levels; with ramp, the supply starts a uic transient at 0 V."""
        values = {"supply": self.vdd, "supply_start": 0.0 if ramp else self.vdd}
        values.update({f"trim{bit}": level for bit, level in enumerate(code_levels(self.code, self.vdd))})
        return values

    def _lines(self, extra):
        pins = " ".join(f"t{bit}" for bit in range(TRIM_BITS))
        lines = [f".include {path}" for path in self.includes] + self.fixture
        lines += [
            f".options {OPTIONS.format(reltol=self.reltol)}",
            "",
            "* supply and trim pin levels",
            ".param " + " ".join(f"{name}={value:.6g}" for name, value in self._pins().items()),
            "",
            "* supply through a real source impedance",
            "* Its ramp from supply_start lets the start-up kick the bias core in a uic transient.",
            "vsup sup 0 dc {supply} pwl(0 {supply_start} 10u {supply})",
            "rsup sup vdd 100",
            "",
            "* channel with static trim pins, driven through 10 us edges",
            f"xdut vdd 0 in iout ibp iref {pins} {self.top}",
        ]
        for bit in range(TRIM_BITS):
            lines += [f"vt{bit} t{bit}s 0 dc {{trim{bit}}}", f"rt{bit} t{bit}s t{bit} 100k", f"ct{bit} t{bit} 0 100p"]
        lines += ["", "* electrode amplifier output, positive drawn from the input pin", "isig in 0 dc 0 ac 1 sin(0 0 50)", "rsrc in 0 100g",
                  "csrc in 0 1p", "", "* next-stage input mirrors, each with an ammeter in its source"]
        for port in PORTS:
            lines += [f"x{port}load {port} {port} {port}_m 0 sg13_lv_nmos w=5u l=10u", f"vm{port} {port}_m 0 dc 0"]
        return lines + [""] + extra + [".end"]

    def _start_lines(self):
        """Start levels of the state capacitors and trim pins, which only a uic transient reads as such.

        A transient without uic holds these nodes at their levels for its first point, so they are kept at
        the operating point's own values whenever one is taken.
        """
        lines = [".param " + " ".join(f"ic{index}={DEFAULT_LEVEL}" for index in range(len(self.capacitors)))]
        lines += [f".ic v({node})={{ic{index}}}" for index, (_, node, _) in enumerate(self.capacitors)]
        lines += [f".ic v(t{bit})={{trim{bit}}}" for bit in range(TRIM_BITS)]
        return lines

    def list_nodes(self):
        """The deck's circuit nodes, from a load of it in a child process whose ngspice runs nothing else."""
        listing = write_bench(self.workdir / f"{self.name}_nodes.sp", "* gamma channel testbench, node listing",
                              self._lines(self._start_lines()))
        return isolated(_list_nodes, str(listing))

    def load(self, nodes=None):
        """Write and load the one deck of the run, with a node set parameter on every circuit node given."""
        if self.session is not None:
            return
        # A node held by .ic gets no node set: with both, the first point of a transient from the operating point
        # missed Newton and fell through to ngspice's transient op (fast_hot, 50 C, code 22)
        held = {node for _, node, _ in self.capacitors} | {f"t{bit}" for bit in range(TRIM_BITS)}
        self.nodes = [node for node in (self.list_nodes() if nodes is None else nodes) if node not in held]
        if not self.nodes:
            raise SimulationError("the channel deck lists no circuit nodes")
        extra = self._start_lines()
        extra += [".param " + " ".join(f"ns{index}={DEFAULT_LEVEL}" for index in range(len(self.nodes)))]
        extra += [f".nodeset v({node})={{ns{index}}}" for index, node in enumerate(self.nodes)]
        deck = write_bench(self.workdir / f"{self.name}.sp", "* gamma channel testbench", self._lines(extra))
        self.session = Session(deck)
        progress(f"{self.name}: deck loaded once, {len(self.nodes)} node sets")
        self._restart()

    def _restart(self):
        """Take the parameters set since the last reset, then check that the mismatch draws stayed the same."""
        session = self.session
        session.run("reset")
        session.run(f"option temp={self.temp} reltol={self.reltol:g}")
        session.run(" ".join(["save all", CORE_DIODE, *I0_UNITS, *self.probes]))
        draws = operating.parse_draws(session.run("print " + " ".join(FINGERPRINT)), FINGERPRINT)
        if self.fingerprint is None:
            self.fingerprint = draws
        operating.check_same_draws(self.fingerprint, draws)

    def _set(self, **values):
        for name, value in values.items():
            self.session.run(f"alterparam {name}={value:.9g}")
        self._restart()

    def _set_node_sets(self, values, **more):
        """Node sets from values, with the supply and pins at their levels for Newton, and more parameters."""
        missing = [node for node in self.nodes if node not in values]
        if missing:
            raise OperatingPointError(f"no value for the node sets of {', '.join(missing[:3])}")
        for node in self.nodes:
            if not math.isfinite(values[node]):
                raise OperatingPointError(f"node {node} has the value {values[node]!r}")
        self._set(**self._pins(), **more, **{f"ns{index}": values[node] for index, node in enumerate(self.nodes)})

    def _transient_end(self, length, step, uic=False):
        self.session.analysis(f"tran {step} {length} 0 {step}{' uic' if uic else ''}", stop=length)
        plot = self.session.engine.current_plot()
        return {name: float(np.real(self.session.vector(name))[-1])
                for name in self.session.engine.vector_names(plot) if name != "time"}

    def _expected(self, values, source):
        core = abs(values.get(CORE_DIODE, float("nan")))
        if not core > operating.CORE_MINIMUM:
            raise OperatingPointError(f"bias core current {core:.3g} A is not above 1 nA after the {source}")
        expected = Expected(values["xdut.vdc"], values["xdut.vdc_lp"], i0_of(values))
        if not expected.i0 > I0_MINIMUM:
            raise OperatingPointError(f"I0 of {expected.i0 * 1e12:.3g} pA is not above "
                                      f"{I0_MINIMUM * 1e12:.0f} pA after the {source}")
        progress(f"{self.name}: bias at {self.temp} C, {self.vdd} V, code {self.code} from the {source}: "
                 f"vdc {expected.vdc:.4f} V, I0 {expected.i0 * 1e12:.1f} pA")
        return expected

    def _bias_from_power_up(self):
        """Bias levels from a power-up transient of the whole deck, and every value at its end.

        The capacitors start at their last levels. The bias blocks settle within it, the filters need not.
        """
        starts = {f"ic{index}": self.levels.get(node, DEFAULT_LEVEL) for index, (_, node, _) in enumerate(self.capacitors)}
        self._set(**self._pins(ramp=True), **starts)
        end = self._transient_end(BIAS_TIME, self.settle_step, uic=True)
        return self._expected(end, "power-up transient"), end

    def _bias_from_point(self, values):
        """Bias levels from the DC point with the capacitors held at their last levels, node sets from values.

        A transient without uic holds the .ic nodes for its first point, so a two-step transient gives that
        point, where the bias is at its DC level for the present conditions and code.
        """
        starts = {f"ic{index}": self.levels[node] for index, (_, node, _) in enumerate(self.capacitors)}
        self._set_node_sets(values, **starts)

        # The held point gives start levels only, so a tighter run takes it at the sign-off's reltol: at the
        # floor run's 1e-5 Newton missed it and gmin stepping left the mirrors off
        loose = max(self.reltol, HELD_RELTOL)
        if loose != self.reltol:
            self.session.run(f"option reltol={loose:g}")
        try:
            self.session.analysis(f"tran {self.settle_step} {2 * self.settle_step}", stop=2 * self.settle_step)
        finally:
            if loose != self.reltol:
                self.session.run(f"option reltol={self.reltol:g}")
        plot = self.session.engine.current_plot()
        first = {name: float(np.real(self.session.vector(name))[0])
                 for name in self.session.engine.vector_names(plot) if name != "time"}
        return self._expected(first, "held point"), first

    def _capacitor_levels(self):
        """Start levels of the state capacitors from the bias levels."""
        lp_out = self.expected.vdc_lp - SLOPE_FACTOR * UT_PER_KELVIN * (self.temp + 273.15) * np.log(5.0)
        by_net = {("bandpass", None): self.expected.vdc, ("lowpass", "v1"): self.expected.vdc_lp,
                  ("lowpass", "v2"): lp_out}
        levels = {}
        for level, node, net in self.capacitors:
            value = by_net.get((level, net), by_net.get((level, None)))
            if value is None:
                raise SimulationError(f"no start level for the {level} capacitor on net {net}")
            levels[node] = value
        return levels

    def settle(self, temp, vdd, code):
        """Take the DC operating point at these conditions: a settling transient, node sets, then Newton.

        The settling transient starts from a DC point with the state capacitors held at the bias levels, so
        that the bias does not start again inside it. The bias levels come from a held point reached from the
        last operating point, or from a power-up transient where there is none or Newton misses.
        """
        self.temp, self.vdd, self.code = temp, vdd, code
        self.load()
        source = self.state
        for attempt in range(2):
            # The first point of a run, or one whose held point missed, starts from a power-up transient. Its
            # end does not give the DC bias levels, since vdc slews on its filter capacitor for up to 0.2 s at
            # slow_cold, so the held point follows it too.
            if source is None:
                self.expected, source = self._bias_from_power_up()
                self.levels = self._capacitor_levels()
            try:
                self.expected, start = self._bias_from_point(source)
                break
            except (OperatingPointError, SimulationError) as error:
                if attempt == 1:
                    raise
                progress(f"{self.name}: power-up transient for the bias ({error})")
                source = None
        self.levels = self._capacitor_levels()
        for attempt, length in enumerate(SETTLE, start=1):
            # Settle from the capacitor levels
            self._set_node_sets(start, **{f"ic{index}": self.levels[node] for index, (_, node, _) in enumerate(self.capacitors)})
            settled = self._transient_end(length, self.settle_step)

            # Newton from node sets on every circuit node
            # A bias node that moved between the transient's end and the point had not settled, so it
            # gets a longer transient too
            try:
                self._set_node_sets(settled)
                self.operating_point()
                operating.check_same_sample(settled, self.state)
            except (OperatingPointError, SimulationError) as error:
                # A singular matrix in Newton is a point not reached, like a fall-back to gmin stepping
                if attempt == len(SETTLE):
                    raise
                progress(f"{self.name}: no operating point after {length:g} s of settling ({error})")
                start = settled
                continue
            break
        progress(f"{self.name}: operating point at {temp} C, {vdd} V, code {code}: ibp {self.state['ibp'] * 1e12:.1f} pA,"
                 f" iout {self.state['iout'] * 1e12:.1f} pA")
        return self.state

    def operating_point(self):
        mark = len(self.session.log)
        self.session.analysis("op")
        operating.check_newton(self.session.log[mark:])
        plot = self.session.engine.current_plot()
        # Leave out the device-internal nodes, whose names ngspice cannot always look up again
        self.state = {name: float(np.real(self.session.vector(name))[0])
                      for name in self.session.engine.vector_names(plot)
                      if "#" not in name or name.endswith("#branch")}
        self.state["core"] = abs(self.state.get(CORE_DIODE, float("nan")))
        for port in PORTS:
            self.state[port] = float(np.real(self.session.vector(f"i(vm{port})"))[0])
        self.state["vdc"] = self.state["xdut.vdc"]
        operating.check_working_state(self.state, self.expected)

        # Keep the point, and its capacitor levels as the start levels of any later transient
        self.points[(self.temp, self.vdd, self.code)] = (self.expected, dict(self.state))
        self.levels = {node: self.state[node] for _, node, _ in self.capacitors}
        return self.state

    def set_point(self, temp, vdd, code):
        """Move to new conditions or a new code: Newton from the point kept there, or a settling transient."""
        kept = self.points.get((temp, vdd, code))
        if kept is None:
            return self.settle(temp, vdd, code)
        self.temp, self.vdd, self.code = temp, vdd, code
        self.expected = kept[0]
        self._set_node_sets(kept[1])
        return self.operating_point()

    def set_code(self, code):
        return self.set_point(self.temp, self.vdd, code)

    def _hold_levels(self):
        """Put the capacitor start levels at the operating point's values before a transient from it."""
        wanted = {f"ic{index}": self.state[node] for index, (_, node, _) in enumerate(self.capacitors)}
        self._set(**self._pins(), **wanted)

    def ac(self, output="i(vmibp)", start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, per_decade=SWEEP_PER_DECADE,
           points=None):
        """AC sweep of an output from the input current, by decade or, given points, linear."""
        self.session.alter("isig", "ac=1")
        sweep = f"lin {points}" if points else f"dec {per_decade}"
        self.session.analysis(f"ac {sweep} {start} {stop}", stop=stop)
        return np.real(self.session.vector("frequency")), np.asarray(self.session.vector(output), dtype=complex)

    def noise(self, output="v(ibp)", start=1.0, stop=100.0, per_decade=40):
        """Output noise density of a node over the band, with every noise generator's own density."""
        spectrum = self.session.noise(f"noise {output} isig dec {per_decade} {start} {stop} 1")
        spectra = {name: np.real(self.session.vector(f"{spectrum}.{name}"))
                   for name in self.session.engine.vector_names(spectrum) if name.startswith("onoise")}
        return np.real(self.session.vector(f"{spectrum}.frequency")), spectra

    def input_noise(self, f0_hz, start=1.0, stop=100.0):
        """Test port noise over the band, referred to the input by the peak transimpedance near f0.

        Returns the noise frequencies, every generator's spectrum and the input-referred rms.
        """
        noise_freq, spectra = self.noise("v(ibp)", start, stop)
        zfreq, transimpedance = self.ac("v(ibp)", 0.8 * f0_hz, 1.25 * f0_hz, points=181)
        peak = noise.peak_gain(zfreq, transimpedance)
        return noise_freq, spectra, noise.input_referred_rms(noise_freq, spectra["onoise_spectrum"], peak, start, stop)

    def tighten(self, reltol=None, step=None):
        """Run the next analyses at reltol and step (never looser than the run's own)."""
        if reltol is not None:
            self.reltol = min(self.reltol, reltol)
            self.session.run(f"option reltol={self.reltol:g}")
        if step is not None:
            self.step = min(self.step, step)
        progress(f"{self.name}: reltol {self.reltol:g} and step {self.step:g} s from here on")

    def relax(self):
        """Run the next analyses at the run's own reltol again, after tighten; the step stays."""
        self.reltol = self.own_reltol
        self.session.run(f"option reltol={self.reltol:g}")
        progress(f"{self.name}: reltol {self.reltol:g} from here on")

    def tone(self, amplitude, frequency, length, ports=("iout",)):
        """A tone from the operating point, recorded at the ports."""
        self._hold_levels()
        self.session.alter("isig", "ac=0")
        self.session.run(f"alter @isig[sin] = [ 0 {amplitude:.6g} {frequency:.6g} ]")
        progress(f"{self.name}: {amplitude * 1e12:.0f} pA at {frequency:g} Hz for {length:g} s")
        self.session.analysis(f"tran {self.step} {length} 0 {self.step}", stop=length)
        time = np.real(self.session.vector("time"))

        # The record must start at the operating point, or the transient took another state
        start = float(np.real(self.session.vector("i(vmiout)"))[0])
        if abs(start - self.state["iout"]) > 1e-3 * abs(self.state["iout"]) + 1e-15:
            raise FirstPointError(f"tone transient starts at iout {start:.4g} A, "
                                  f"not at the operating point's {self.state['iout']:.4g} A")
        self.session.run("alter @isig[sin] = [ 0 0 50 ]")
        return time, {port: np.real(self.session.vector(f"i(vm{port})")) for port in ports}


def trim_channel(channel):
    """Run the trim procedure on AC sweeps of the test port at 27 C and 0.7 V, from mid-code."""
    channel.settle(TRIM_TEMP, TRIM_VDD, trim.MID_CODE)
    sweeps = {"count": 0}

    def measure_code(code):
        if code != channel.code:
            channel.set_code(code)
        channel.zero_by_code[code] = channel.state["iout"]
        progress(f"{channel.name}: trim sweep {sweeps['count']} at code {code}")
        freq, response = channel.ac()

        # Keep each sweep in the run folder beside the deck
        np.savetxt(channel.workdir / f"sweep_{sweeps['count']}_code_{code}.csv",
                   np.column_stack([freq, response.real, response.imag]),
                   delimiter=",", header="freq_hz,re,im", comments="")
        sweeps["count"] += 1
        return trim.sweep_window(freq, response)

    result = trim.trim(measure_code)
    return result


def trimmed_channel(name, **options):
    """Trim at 27 C and 0.7 V, then hand back the channel at the run's conditions with that code."""
    channel = Channel(name, **options)
    result = trim_channel(channel)
    temp, vdd = conditions()
    if (channel.temp, channel.vdd, channel.code) != (temp, vdd, result.code):
        channel.set_point(temp, vdd, result.code)
    return channel, result


def settled_outputs(channel, amplitudes, frequency, length, periods, ports=("iout",), zero=None):
    """Mean of each tone less the zero-input output, for each port.

    The zero-input output is the operating point's, or the mean of `zero`, a silent record of the same
    length and tolerances taken by zero_records, where the output is too small for the operating point's
    Newton tolerance.
    """
    outputs = {}
    for amplitude in amplitudes:
        time, records = channel.tone(amplitude, frequency, length, ports)
        outputs[amplitude] = {}
        for port in ports:
            if zero is None:
                reference = channel.state[port]
            else:
                reference = measure.mean_over_periods(zero[0], zero[1][port], frequency, periods)
            outputs[amplitude][port] = measure.mean_over_periods(time, records[port], frequency, periods) - reference
    return outputs


def zero_records(channel, length, ports=("iout",)):
    """A silent record from the operating point, the zero-input reference of small outputs."""
    return channel.tone(0.0, 50.0, length, ports)
