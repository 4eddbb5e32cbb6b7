# Channel testbench sessions

import os
import pathlib
import sys

import numpy as np

from gamma import measure, trim
from gamma.session import Session, SimulationError, write_bench

UPPER_LEVELS = ("squarer", "bandpass", "lowpass", "gamma_channel")
TRIM_TEMP = 27.0
TRIM_VDD = 0.7
CORE_RESISTOR = 20e6
CORE_MINIMUM = 1e-9
STEP = 20e-6

# Tone benches need node voltages settled to microvolts, so the tolerances sit far below the defaults
OPTIONS = "reltol={reltol} vntol=1e-7 abstol=1e-17 gmin=1e-15 method=gear"


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def testbench_lines(root, vdd, reltol):
    lines = [f".include {root / 'circuits' / (name + '.sp')}" for name in UPPER_LEVELS]
    lines += [
        f".options {OPTIONS.format(reltol=reltol)}",
        "",
        "* supply through a real source impedance",
        f"vsup sup 0 dc {vdd}",
        "rsup sup vdd 100",
        "",
        "* channel with static trim pins",
        "xdut vdd 0 in iout ibp iref t0 t1 t2 t3 t4 t5 gamma_channel",
    ]
    for bit in range(6):
        lines += [f"vt{bit} t{bit}s 0 dc 0", f"rt{bit} t{bit}s t{bit} 1k"]
    lines += [
        "",
        "* electrode amplifier output",
        "isig in 0 dc 0 ac 1 sin(0 0 50)",
        "rsrc in 0 100g",
        "csrc in 0 1p",
        "",
        "* next-stage input mirrors, each with an ammeter in its source",
    ]
    for port in ("iout", "ibp", "iref"):
        lines += [f"x{port}load {port} {port} {port}_m 0 sg13_lv_nmos w=5u l=10u", f"vm{port} {port}_m 0 dc 0"]
    lines += ["", ".end"]
    return lines


class Channel:
    """One channel in one ngspice session, so that every analysis sees the same mismatch draw."""

    def __init__(self, workdir=None, floor=None):
        if floor is None:
            floor = os.environ.get("GAMMA_FLOOR") == "1"
        self.root = pathlib.Path.cwd()
        self.workdir = pathlib.Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", TRIM_VDD))
        self.step = STEP / 10 if floor else STEP
        reltol = 1e-6 if floor else 1e-5
        deck = write_bench(self.workdir / "channel.sp", "* gamma channel testbench",
                           testbench_lines(self.root, TRIM_VDD, reltol))
        self.session = Session(deck)
        self.session.run("save all")

        # The state capacitors take up to 0.5 s to leave the collapsed state, so the
        # operating point comes from a long pseudo-transient
        self.session.run("optran 1 1 0 100u 1 0")
        self.code = None
        self.conditions(TRIM_TEMP, TRIM_VDD)
        self.set_code(trim.MID_CODE)

    def conditions(self, temp, vdd):
        self.session.run(f"option temp={temp}")
        self.session.alter("vsup", f"dc={vdd}")
        self.at = (temp, vdd)

    def set_code(self, code):
        for bit in range(6):
            level = self.at[1] if (code >> bit) & 1 else 0.0
            self.session.alter(f"vt{bit}", f"dc={level}")
        self.code = code

    def check_core(self, supply, resistor_node):
        current = (np.real(supply[-1]) - np.real(resistor_node[-1])) / CORE_RESISTOR
        if not current > CORE_MINIMUM:
            raise SimulationError(f"bias core current {current:.3g} A is not above 1 nA")
        return current

    def operating_point(self):
        self.session.analysis("op")
        core = self.check_core(self.session.vector("v(vdd)"), self.session.vector("v(xdut.xcore.r)"))
        return {
            "core": core,
            "iout": float(np.real(self.session.vector("i(vmiout)")[0])),
            "ibp": float(np.real(self.session.vector("i(vmibp)")[0])),
            "iref": float(np.real(self.session.vector("i(vmiref)")[0])),
        }

    def sweep(self, start=5.0, stop=500.0, points=40):
        self.operating_point()
        self.session.analysis(f"ac dec {points} {start} {stop}", stop=stop)
        frequency = np.real(self.session.vector("frequency"))
        response = self.session.vector("i(vmibp)")
        return frequency, response

    def measure_code(self, code):
        progress(f"sweep at code {code}")
        # Re-assert the trim conditions, because the pins swing to the supply
        self.set_code(code)
        return self.sweep()

    def run_trim(self):
        saved = self.at
        self.conditions(TRIM_TEMP, TRIM_VDD)
        result = trim.trim(self.measure_code)
        self.set_code(result.code)
        self.conditions(*saved)
        self.set_code(result.code)
        return result

    def noise(self, start=1.0, stop=100.0):
        self.operating_point()
        self.session.analysis(f"noise v(ibp) isig dec 20 {start} {stop}", stop=stop)
        self.session.run("setplot previous")
        totals = {}
        for name in ("onoise_total", "inoise_total"):
            totals[name] = float(np.real(self.session.vector(name)[0]))
        return totals

    def tone(self, amplitude, frequency, stop):
        self.operating_point()
        self.session.alter("@isig[sin]", f"[ 0 {amplitude} {frequency} ]")
        progress(f"tone {amplitude:.3g} A at {frequency:g} Hz for {stop:g} s")
        self.session.analysis(f"tran {self.step} {stop} 0 {self.step}", stop=stop)
        self.check_core(self.session.vector("v(vdd)"), self.session.vector("v(xdut.xcore.r)"))
        time = np.real(self.session.vector("time"))
        current = {port: np.real(self.session.vector(f"i(vm{port})")) for port in ("iout", "ibp", "iref")}
        self.session.alter("@isig[sin]", "[ 0 0 50 ]")
        return time, current


def zero_output(channel, stop=0.1, periods=5):
    """Mean zero-input output and reference over the last whole periods of a 50 Hz record."""
    time, current = channel.tone(0.0, 50.0, stop)
    # A silent record is settled output against zero
    iout = measure.settled_output(time, current["iout"], 50.0, 0.0, periods=periods)
    iref = measure.settled_output(time, current["iref"], 50.0, 0.0, periods=periods)
    return iout, iref
