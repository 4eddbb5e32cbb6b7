#!/usr/bin/env python3
# Channel testbench: trim, then settled outputs for 50 and 100 pA at 50 Hz from the operating point

import sys

from gamma import measure, trim
from gamma.bench import progress, report, settled_outputs, trimmed_channel
from gamma.operating import OperatingPointError
from gamma.session import SimulationError

TONE = 0.3
PERIODS = 5

# The LOG_lp diode carries I0_lp, the pedestal and the squarer's output, so its zero-input current shows
# that the compressor stays class A under the squarer's offset
LP_DIODE = "@n.xdut.xloglp.xp2.nsg13_lv_pmos[ids]"


def main():
    channel, result = trimmed_channel("channel", probes=(LP_DIODE,))
    report("trim_code", result.code)
    report("trim_code_margin", min(result.code - trim.CODES[0], trim.CODES[-1] - result.code))
    report("f0_mid_hz", result.f0_mid_hz)
    report("f0_trimmed_hz", result.f0_trimmed_hz)

    # Band-pass Q of this sample at the run's conditions
    progress(f"channel: sweep at {channel.temp} C and {channel.vdd} V, code {result.code}")
    report("q", trim.estimate_f0(*trim.sweep_window(*channel.ac())).q)

    # Zero-input output and reference at the run's conditions, from the operating point
    zero, reference = channel.state["iout"], channel.state["iref"]
    report("zero_out_pa", zero * 1e12)
    report("iref_pa", reference * 1e12)
    report("zero_less_iref_pa", (zero - reference) * 1e12)
    report("ref_offset_pa", abs(zero - reference) * 1e12)
    report("lp_diode_pa", abs(channel.state[LP_DIODE]) * 1e12)

    # Settled outputs over the last five periods of each tone, and the shift of the band-pass mean
    outputs = settled_outputs(channel, (50e-12, 100e-12), 50.0, TONE, PERIODS, ports=("iout", "ibp"))
    for amplitude in (50e-12, 100e-12):
        if not outputs[amplitude]["iout"] > measure.RESOLUTION * abs(zero):
            raise measure.MeasurementError(f"settled output {outputs[amplitude]['iout']:.4g} A at "
                                           f"{amplitude * 1e12:.0f} pA is zero or negative")
        report(f"ibp_shift_{amplitude * 1e12:.0f}pa_pa", outputs[amplitude]["ibp"] * 1e12)
    report("out_50pa_pa", outputs[50e-12]["iout"] * 1e12)
    report("out_100pa_pa", outputs[100e-12]["iout"] * 1e12)
    report("ratio_100_50", measure.ratio(outputs[100e-12]["iout"], outputs[50e-12]["iout"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OperatingPointError, trim.TrimError, measure.MeasurementError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
