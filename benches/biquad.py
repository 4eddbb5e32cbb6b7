#!/usr/bin/env python3
# Drawn band-pass testbench: f0 and Q of the band-pass alone after trim, from an AC sweep at its operating point

import os
import pathlib
import re
import sys

from gamma import trim
from gamma.bench import report, trimmed_channel
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

# Schematic blocks around the band-pass under test
LEVELS = ("bias_core", "bias_trim", "bias_mirrors", "log_compressor", "exp_expander", "eplus", "eminus", "bandpass")

# Fixture net on each port of the band-pass
PORT_NETS = {"vdd": "vdd", "gnd": "gnd", "vin": "in", "v1": "vbpo", "vdc": "vdc", "vbn": "vbn", "vbp": "vbp"}

# The fixture keeps the channel's instance names, so the testbench finds the same nodes in it
FIXTURE = """.subckt biquad_fixture vdd gnd in iout ibp iref t0 t1 t2 t3 t4 t5 t6
xcore vdd gnd vbpc vx bias_core
xtrim vdd gnd vbpc t0 t1 t2 t3 t4 t5 t6 vbn bias_trim
xmir vdd gnd vbn vx vbp vbn_lp vbp_lp vdc vdc_lp bias_mirrors
xlog vdd gnd in vdc vbn log_compressor
{bandpass}
xexpt vdd gnd vbpo vdc vbn ibp exp_expander
.ends biquad_fixture
"""


class BenchError(Exception):
    pass


def bandpass_line():
    """The band-pass instance, in the port order of the netlist under test."""
    texts = [pathlib.Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text() if os.environ.get("SIGNOFF_NETLIST")
             else "", pathlib.Path("circuits/bandpass.sp").read_text()]
    for text in texts:
        found = re.search(r"(?im)^\.subckt\s+bandpass\s+([^\n]*)$", text)
        if found:
            break
    else:
        raise BenchError("no .subckt bandpass found")
    ports = [word for word in found.group(1).split() if "=" not in word]
    unknown = [port for port in ports if port.lower() not in PORT_NETS]
    if unknown:
        raise BenchError(f"the band-pass has ports this testbench does not know: {' '.join(unknown)}")
    return "xbp " + " ".join(PORT_NETS[port.lower()] for port in ports) + " bandpass"


def main():
    fixture = FIXTURE.format(bandpass=bandpass_line())
    channel, result = trimmed_channel("biquad", levels=LEVELS, fixture=fixture, filters=("bandpass",))
    report("trim_code", result.code)
    report("f0_trimmed_hz", result.f0_trimmed_hz)
    freq, response = channel.ac()
    estimate = trim.estimate_f0(*trim.sweep_window(freq, response))
    report("f0_hz", estimate.f0_hz)
    report("q", estimate.q)
    report("peak_gain", estimate.gain)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, BenchError) as error:
        print(f"biquad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
