#!/usr/bin/env python3
# Drawn band-pass testbench: f0 and Q of the extracted biquad from an AC sweep at its operating point

import os
import pathlib
import re
import sys

import numpy as np

from gamma import trim
from gamma.bench import CORE_MINIMUM, CORE_RESISTOR, OPTIONS, code_levels, progress, report
from gamma.session import Session, SimulationError, write_bench

# Schematic blocks around the extracted band-pass
BLOCKS = ("bias_core", "bias_trim", "bias_mirrors", "log_compressor", "exp_expander")

# Bench net on each port of the band-pass
PORT_NETS = {"vdd": "vdd", "gnd": "0", "vin": "in", "v1": "vbpo", "vdc": "vdc", "vbn": "vbn", "vbp": "vbp"}

BIAS_SETTLE = 30e-3
SETTLE = 0.2
SETTLE_STEP = 100e-6
MAX_LEVEL_ERROR = 0.1


class BenchError(Exception):
    pass


def bandpass_line():
    """The band-pass instance, in the port order of the netlist under test."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"(?im)^\.subckt\s+bandpass\s+([^\n]*)$", text)
    if not found:
        raise BenchError("the netlist under test has no .subckt bandpass")
    ports = [word for word in found.group(1).split() if "=" not in word]
    unknown = [port for port in ports if port.lower() not in PORT_NETS]
    if unknown:
        raise BenchError(f"the band-pass has ports this testbench does not know: {' '.join(unknown)}")
    return "xbp " + " ".join(PORT_NETS[port.lower()] for port in ports) + " bandpass"


def bias_lines(root, vdd, code):
    lines = [f".include {root / 'circuits' / (name + '.sp')}" for name in BLOCKS]
    lines += [
        f".options {OPTIONS.format(reltol=1e-4)}",
        "",
        "* supply through a real source impedance",
        f"vsup sup 0 dc {vdd}",
        "rsup sup vdd 100",
        "",
        "* bias blocks at a static trim code",
        "xcore vdd 0 vbpc bias_core",
        "xtrim vdd 0 vbpc t0 t1 t2 t3 t4 t5 itrim bias_trim",
        "xmir vdd 0 itrim vbn vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors",
    ]
    lines += [f"vt{bit} t{bit} 0 dc {level}" for bit, level in enumerate(code_levels(code, vdd))]
    return lines


def filter_lines(root, vdd, code, extra):
    lines = bias_lines(root, vdd, code)
    lines += [
        "",
        "* compressor, band-pass under test and expander",
        "xlog vdd 0 in vdc vbn log_compressor",
        bandpass_line(),
        "xexp vdd 0 vbpo vdc vbn ibp exp_expander",
        "",
        "* electrode amplifier output",
        "iac in 0 dc 0 ac 1",
        "rsrc in 0 100g",
        "csrc in 0 1p",
        "",
        "* next-stage input mirror with an ammeter in its source",
        "xload ibp ibp ibp_m 0 sg13_lv_nmos w=5u l=10u",
        "vmibp ibp_m 0 dc 0",
        "",
        *extra,
    ]
    return lines


def core_current(session):
    vdd = np.real(session.vector("v(vdd)"))[-1]
    node = np.real(session.vector("v(xcore.r)"))[-1]
    return (vdd - node) / CORE_RESISTOR


def check_core(session, where):
    current = core_current(session)
    if not current > CORE_MINIMUM:
        raise SimulationError(f"bias core current {current:.3g} A is not above 1 nA {where}")
    return current


def main():
    root = pathlib.Path.cwd()
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    code = trim.MID_CODE

    # Find the common-mode level from the bias blocks alone
    progress(f"bias levels at {vdd} V, code {code}")
    deck = write_bench(workdir / "biquad_bias.sp", "* drawn band-pass bias levels", bias_lines(root, vdd, code))
    session = Session(deck)
    session.analysis(f"tran {SETTLE_STEP} {BIAS_SETTLE} 0 {SETTLE_STEP} uic", stop=BIAS_SETTLE)
    check_core(session, "after the bias start-up")
    vdc = float(np.real(session.vector("v(vdc)"))[-1])
    progress(f"vdc {vdc:.4f} V")

    # Settle from the state capacitors' levels
    levels = [f".ic v(vbpo)={vdc:.5f} v(xbp.v2)={vdc:.5f}"]
    deck = write_bench(workdir / "biquad_settle.sp", "* drawn band-pass settling",
                       filter_lines(root, vdd, code, levels))
    session = Session(deck)
    plot = session.analysis(f"tran {SETTLE_STEP} {SETTLE} 0 {SETTLE_STEP} uic", stop=SETTLE)
    check_core(session, "after the settling transient")
    nodes = [name for name in session.engine.vector_names(plot) if "#" not in name and name != "time"]
    last = {name: float(np.real(session.vector(name))[-1]) for name in nodes}
    progress(f"settled, {len(last)} nodes set from the last point")

    # Solve the operating point from those levels, then sweep
    nodesets = [f".nodeset v({name})={value:.9g}" for name, value in sorted(last.items())]
    deck = write_bench(workdir / "biquad.sp", "* drawn band-pass response", filter_lines(root, vdd, code, nodesets))
    session = Session(deck)
    session.analysis("op")
    core = check_core(session, "at the operating point")
    level = float(np.real(session.vector("v(vbpo)"))[0])
    if abs(level - vdc) > MAX_LEVEL_ERROR:
        raise SimulationError(f"band-pass output sits at {level:.4f} V, far from vdc {vdc:.4f} V")
    progress(f"operating point: core {core * 1e9:.3f} nA, v1 {level:.4f} V")
    session.analysis("ac dec 60 10 320", stop=320.0)
    freq = np.real(session.vector("frequency"))
    response = session.vector("vmibp#branch")
    estimate = trim.estimate_f0(*trim.sweep_window(freq, response))
    report("f0_hz", estimate.f0_hz)
    report("q", estimate.q)
    report("peak_gain", estimate.gain)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, BenchError) as error:
        print(f"biquad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
