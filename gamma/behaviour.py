# Behavioural model runs

import multiprocessing
import pathlib
import subprocess

import numpy as np

from gamma import noise
from gamma.model import model_card
from gamma.session import Session, SimulationError, engine

# The channel bench's step, so that the two records are alike
STEP = 40e-6
OPTIONS = "reltol=1e-4 vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear"
PORTS = ("iout", "ibp", "iref")


def compile_model(source, workdir):
    """Compile the Verilog-A source with OpenVAF into the run folder."""
    source = pathlib.Path(source)
    if not source.is_file():
        raise SimulationError(f"no model source at {source}")
    target = pathlib.Path(workdir) / (source.stem + ".osdi")
    try:
        completed = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("openvaf is not on PATH")
    if completed.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {source}: {(completed.stderr or completed.stdout).strip()}")
    return target


def isolated(function, *args):
    """Run function(*args) in a fresh process with an ngspice of its own.

    A model run after the transistor channel's long tones in the same libngspice once stopped with a time
    step too small, and the same deck ran clean on its own, so the model runs apart from the kit's decks.
    """
    context = multiprocessing.get_context("spawn")
    with context.Pool(1) as pool:
        return pool.apply(function, args)


def load_osdi(path):
    """Load a compiled model into this process's ngspice once."""
    shared = engine()
    loaded = getattr(shared, "models_loaded", set())
    path = pathlib.Path(path).resolve()
    if path not in loaded:
        lines = shared.command(f"osdi {path}")
        if any("error" in line.lower() for line in lines):
            raise SimulationError(f"ngspice could not load {path}: {' '.join(lines)}")
        loaded.add(path)
        shared.models_loaded = loaded


class ModelChannel:
    """The compiled model in the channel bench's fixture, each output into an ammeter."""

    def __init__(self, osdi, parameters, deck, temp, vdd, step=STEP, extra=()):
        load_osdi(osdi)
        self.step = step
        lines = [
            "* gamma channel model testbench",
            f".options {OPTIONS}",
            "",
            "* supply through a real source impedance",
            f"vsup sup 0 dc {vdd}",
            "rsup sup vdd 100",
            "",
            "* channel model",
            "ndut vdd 0 in iout ibp iref gamma_model",
            model_card("gamma_model", parameters),
            "",
            "* electrode amplifier output, positive drawn from the input pin",
            "isig in 0 dc 0 ac 1 sin(0 0 50)",
            "rsrc in 0 100g",
            "csrc in 0 1p",
            "",
            "* ammeters, and the test port as a voltage for .noise",
            *(f"vm{port} {port} 0 dc 0" for port in PORTS),
            "hibp ibpv 0 vmibp 1",
            *extra,
            ".end",
        ]
        path = pathlib.Path(deck)
        path.write_text("\n".join(lines) + "\n")
        self.session = Session(path)
        self.session.run(f"option temp={temp}")

    def operating_point(self):
        self.session.analysis("op")
        return {port: float(np.real(self.session.vector(f"i(vm{port})"))[0]) for port in PORTS}

    def tone(self, amplitude, frequency, length, ports=("iout",)):
        self.session.alter("isig", "ac=0")
        self.session.run(f"alter @isig[sin] = [ 0 {amplitude:.6g} {frequency:.6g} ]")
        self.session.analysis(f"tran {self.step} {length} 0 {self.step}", stop=length)
        self.session.run("alter @isig[sin] = [ 0 0 50 ]")
        record_time = np.real(self.session.vector("time"))
        return record_time, {port: np.real(self.session.vector(f"i(vm{port})")) for port in ports}

    def ac(self, start, stop, points=None, per_decade=40):
        self.session.alter("isig", "ac=1")
        sweep = f"lin {points}" if points else f"dec {per_decade}"
        self.session.analysis(f"ac {sweep} {start} {stop}", stop=stop)
        return np.real(self.session.vector("frequency")), np.asarray(self.session.vector("v(ibpv)"), dtype=complex)

    def input_noise_rms(self, start=1.0, stop=100.0):
        """Output noise of the test port over the band, referred to the input by its peak gain."""
        freq, response = self.ac(10.0, 320.0, per_decade=60)
        centre = float(freq[int(np.argmax(np.abs(response)))])
        zfreq, peak_sweep = self.ac(0.8 * centre, 1.25 * centre, points=181)
        spectrum = self.session.noise(f"noise v(ibpv) isig dec 40 {start} {stop}")
        density = np.real(self.session.vector(f"{spectrum}.onoise_spectrum"))
        noise_freq = np.real(self.session.vector(f"{spectrum}.frequency"))
        return noise.input_referred_rms(noise_freq, density, noise.peak_gain(zfreq, peak_sweep), start, stop)
