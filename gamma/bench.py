# Channel testbench sessions

import os
import pathlib
import re
import sys

import numpy as np

from gamma import measure, noise, operating, trim
from gamma.operating import Expected, OperatingPointError
from gamma.session import Session, SimulationError, write_bench

UPPER_LEVELS = ("squarer", "bandpass", "lowpass", "gamma_channel")
TRIM_TEMP = 27.0
TRIM_VDD = 0.7
UT_PER_KELVIN = 8.617e-5
SLOPE_FACTOR = 1.22

# Tone benches take a 20 us step at reltol 1e-4; the floor run (make floor) at 1e-5 and a tenth of the step
# moved no channel figure by more than a tenth of its tolerance (Numerical floor, in doc/). At 1e-5 the
# operating point from the node sets needs more than ngspice's default 100 Newton iterations, hence itl1.
STEP = 20e-6
OPTIONS = "reltol={reltol} vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear itl1=500"

# Settling transients ahead of each operating point, tried in turn. They only have to bring every node
# into Newton's reach from the capacitor levels, not to settle the low-pass, and 50 ms is enough for most
# mismatch samples.
SETTLE = (0.05, 0.2, 0.6)

# Trim sweeps of the test port
SWEEP_START_HZ = 10.0
SWEEP_STOP_HZ = 320.0
SWEEP_PER_DECADE = 60

CORE_DIODE = "@n.xdut.xcore.xpa.nsg13_lv_pmos[ids]"
PORTS = ("iout", "ibp", "iref")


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
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def bias_state(workdir, temp, vdd, code, includes=()):
    """vdc, vdc_lp and I0 of the bias blocks alone, 30 ms after power-up."""
    lines = [f".include {path}" for path in includes] + [
        f"vsup sup 0 pwl(0 0 10u {vdd})",
        "rsup sup vdd 100",
        "xcore vdd 0 vbpc vx bias_core",
        "* trim pins tied to the rails, so they follow the supply ramp",
        "xtrim vdd 0 vbpc " + " ".join("vdd" if level else "0" for level in code_levels(code, vdd)) + " itrim bias_trim",
        "* ammeter on the trimmed current, ten I0 units",
        "vmtrim itrim vbn dc 0",
        "xmir vdd 0 vbn vx vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors",
    ]
    lines += [".options reltol=1e-4 vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear"]
    deck = write_bench(pathlib.Path(workdir) / "bias_state.sp", "* bias blocks alone", lines)
    session = Session(deck)
    session.run(f"option temp={temp}")
    session.run("save v(vdc) v(vdc_lp) i(vmtrim) @n.xcore.xpa.nsg13_lv_pmos[ids]")

    # Power up over 10 us and take the last point, because a plain op of the self-biased core can fall
    # through to ngspice's transient op for some mismatch samples
    session.analysis("tran 20u 30m 0 20u", stop=30e-3)
    core = abs(float(np.real(session.vector("@n.xcore.xpa.nsg13_lv_pmos[ids]"))[-1]))
    if not core > operating.CORE_MINIMUM:
        raise OperatingPointError(f"bias core current {core:.3g} A is not above 1 nA")
    return Expected(float(np.real(session.vector("v(vdc)"))[-1]), float(np.real(session.vector("v(vdc_lp)"))[-1]),
                    abs(float(np.real(session.vector("i(vmtrim)"))[-1])) / 10)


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


class Channel:
    """One channel deck, reloaded at each condition and held at its DC operating point.

    The device under test is xdut, a gamma_channel unless a fixture subcircuit with the same ports
    (vdd gnd in iout ibp iref t0 to t5) and the same instance names inside is given.
    """

    def __init__(self, name, workdir=None, floor=None, levels=UPPER_LEVELS, fixture=None, filters=None, probes=()):
        self.root = pathlib.Path.cwd()
        self.workdir = pathlib.Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
        self.name = name
        self.floor = floor_run() if floor is None else floor
        self.step = STEP / 10 if self.floor else STEP
        self.reltol = 1e-5 if self.floor else 1e-4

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
        self.temp = self.vdd = self.code = None
        self.zero_by_code = {}
        self.expected = None
        self.nodesets = []

    def _lines(self, extra):
        lines = [f".include {path}" for path in self.includes] + self.fixture
        lines += [
            f".options {OPTIONS.format(reltol=self.reltol)}",
            "",
            "* supply through a real source impedance",
            "vsup sup 0 dc 0.7",
            "rsup sup vdd 100",
            "",
            "* channel with static trim pins, driven through 10 us edges",
            f"xdut vdd 0 in iout ibp iref t0 t1 t2 t3 t4 t5 {self.top}",
        ]
        for bit in range(6):
            lines += [f"vt{bit} t{bit}s 0 dc 0", f"rt{bit} t{bit}s t{bit} 100k", f"ct{bit} t{bit} 0 100p"]
        lines += ["", "* electrode amplifier output, positive drawn from the input pin", "isig in 0 dc 0 ac 1 sin(0 0 50)", "rsrc in 0 100g",
                  "csrc in 0 1p", "", "* next-stage input mirrors, each with an ammeter in its source"]
        for port in PORTS:
            lines += [f"x{port}load {port} {port} {port}_m 0 sg13_lv_nmos w=5u l=10u", f"vm{port} {port}_m 0 dc 0"]
        return lines + [""] + extra + [".end"]

    def _load(self, path, extra):
        deck = write_bench(self.workdir / path, "* gamma channel testbench", self._lines(extra))
        if self.session is not None:
            self.session.engine.command("remcirc")
        session = Session(deck)
        session.run(f"option temp={self.temp}")
        session.alter("vsup", f"dc={self.vdd}")
        for bit, level in enumerate(code_levels(self.code, self.vdd)):
            session.alter(f"vt{bit}", f"dc={level}")
        session.run(" ".join(["save all", CORE_DIODE, *self.probes]))
        self.session = session
        return session

    def _starts(self):
        """Capacitor levels that the settling transient starts from."""
        lp_out = self.expected.vdc_lp - SLOPE_FACTOR * UT_PER_KELVIN * (self.temp + 273.15) * np.log(5.0)
        levels = {("bandpass", None): self.expected.vdc, ("lowpass", "v1"): self.expected.vdc_lp,
                  ("lowpass", "v2"): lp_out}
        lines = []
        for level, node, net in self.capacitors:
            value = levels.get((level, net), levels.get((level, None)))
            if value is None:
                raise SimulationError(f"no start level for the {level} capacitor on net {net}")
            lines.append(f".ic v({node})={value:.5f}")

        # Start the trim pins at their levels too, because a pin that charges through its RC from 0 V
        # stalls the time step at the slow corner
        lines += [f".ic v(t{bit})={level:.5f}" for bit, level in enumerate(code_levels(self.code, self.vdd))]
        return lines

    def settle(self, temp, vdd, code):
        """Take the DC operating point at these conditions: a settling transient, node sets, then Newton."""
        self.temp, self.vdd, self.code = temp, vdd, code
        self.expected = bias_state(self.workdir, temp, vdd, code, self.includes)
        progress(f"{self.name}: bias alone at {temp} C, {vdd} V, code {code}: vdc {self.expected.vdc:.4f} V, "
                 f"I0 {self.expected.i0 * 1e12:.1f} pA")

        for attempt, length in enumerate(SETTLE, start=1):
            # Settle from the capacitor levels
            session = self._load(f"{self.name}_settle.sp", self._starts())
            session.analysis(f"tran {self.step} {length} 0 {self.step} uic", stop=length)
            plot = session.engine.current_plot()
            names = [name for name in session.engine.vector_names(plot) if name != "time"]
            settled = {name: float(np.real(session.vector(name))[-1]) for name in names}

            # Newton from node sets on every circuit node
            self.nodesets = operating.nodeset_lines(settled)
            self._load(f"{self.name}_point.sp", self.nodesets)
            # A bias node that moved between the transient's end and the point had not settled, so it
            # gets a longer transient too
            try:
                self.operating_point()
                operating.check_same_sample(settled, self.state)
            except (OperatingPointError, SimulationError) as error:
                # A singular matrix in Newton is a point not reached, like a fall-back to gmin stepping
                if attempt == len(SETTLE):
                    raise
                progress(f"{self.name}: no operating point after {length:g} s of settling ({error})")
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
        return self.state

    def set_code(self, code):
        """Change the trim pins and take the new point from the node sets already loaded, or settle again."""
        self.code = code
        self.expected = bias_state(self.workdir, self.temp, self.vdd, code, self.includes)

        # Reload the same deck, because the bias deck has replaced it in ngspice
        self._load(f"{self.name}_point.sp", self.nodesets)
        try:
            return self.operating_point()
        except (OperatingPointError, SimulationError) as error:
            progress(f"{self.name}: code {code} needs a new settling transient ({error})")
            return self.settle(self.temp, self.vdd, code)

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

    def tone(self, amplitude, frequency, length, ports=("iout",)):
        """A tone from the operating point, recorded at the ports."""
        self.session.alter("isig", "ac=0")
        self.session.run(f"alter @isig[sin] = [ 0 {amplitude:.6g} {frequency:.6g} ]")
        progress(f"{self.name}: {amplitude * 1e12:.0f} pA at {frequency:g} Hz for {length:g} s")
        self.session.analysis(f"tran {self.step} {length} 0 {self.step}", stop=length)
        time = np.real(self.session.vector("time"))

        # The record must start at the operating point, or the transient took another state
        start = float(np.real(self.session.vector("i(vmiout)"))[0])
        if abs(start - self.state["iout"]) > 1e-3 * abs(self.state["iout"]) + 1e-15:
            raise OperatingPointError(f"tone transient starts at iout {start:.4g} A, "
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
    if channel.code != result.code or (temp, vdd) != (channel.temp, channel.vdd):
        channel.settle(temp, vdd, result.code)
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
