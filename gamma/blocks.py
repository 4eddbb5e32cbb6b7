# Block simulations that give the behavioural model its parameters

import dataclasses
import pathlib
import re

import numpy as np

from gamma import model, operating, trim
from gamma.bench import PORTS, Channel, progress
from gamma.session import Session, write_bench

# Squarer sweep over the band-pass current of a 100 pA tone and a little beyond
SWEEP_PA = 120.0
SWEEP_STEP_PA = 10.0

PEDESTAL_PREFIX = "xped"
LOWPASS_SOURCE = "@n.xdut.xlp.xn0.nsg13_hv_pmos[ids]"


class BlockError(Exception):
    pass


def channel_body():
    text = pathlib.Path("circuits/gamma_channel.sp").read_text()
    found = re.search(r"(?ims)^\.subckt\s+gamma_channel\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BlockError("no .subckt gamma_channel in circuits/gamma_channel.sp")
    return found[1], found[2].splitlines()


def pedestal_probes():
    """Drain-current probes of the pedestal units, the channel's xped instances on vlpin."""
    _, body = channel_body()
    names = [line.split()[0] for line in body if line.split() and line.split()[0].lower().startswith(PEDESTAL_PREFIX)]
    if not names:
        raise BlockError("the channel has no pedestal unit (xped instance)")
    for name in names:
        if line_nodes(body, name)[0] != "vlpin":
            raise BlockError(f"pedestal unit {name} does not sink from vlpin")
    return tuple(f"@n.xdut.{name}.nsg13_hv_nmos[ids]" for name in names)


def line_nodes(body, name):
    """Nodes of the instance name in a netlist body."""
    for line in body:
        words = line.split()
        if words and words[0] == name:
            return words[1:]
    raise BlockError(f"no instance {name}")


def energy_fixture():
    """The channel less its band-pass: the input compressor drives the squarer as the band-pass would.

    The squarer's output reaches the low-pass through an ammeter, beside an AC source for the low-pass sweep.
    """
    ports, body = channel_body()
    lines = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        name = words[0].lower()
        if name == "xbp":
            continue
        words = ["iin" if word.lower() == "vbpo" else word for word in words]
        if name == "xsq":
            if words[-2].lower() != "vlpin":
                raise BlockError(f"the squarer's output is not vlpin: {line}")
            words[-2] = "sqout"
        lines.append(" ".join(words))
    if not any(line.split()[:1] == ["xsq"] for line in lines):
        raise BlockError("no squarer instance xsq in the channel")
    lines += ["vmsq vlpin sqout dc 0", "ilp vlpin gnd dc 0 ac 0"]
    return "\n".join([f".subckt energy_block {ports}", *lines, ".ends energy_block", ""])


class EnergyBlock(Channel):
    """The energy fixture, held at its operating point by Newton from the channel's own point.

    A settling transient of the fixture from its capacitor levels stalls while the low-pass bias starts, so
    every node that the fixture shares with the channel gets a node set from the channel's operating point
    at the same conditions and code, and the compressor node that stands for the band-pass state gets the
    band-pass state's level.
    """

    def settle_from(self, state, expected, temp, vdd, code):
        self.temp, self.vdd, self.code = temp, vdd, code
        self.expected = expected
        derived = {"core", "vdc", *PORTS}
        values = {name: value for name, value in state.items()
                  if operating.is_circuit_node(name) and name not in derived
                  and not name.startswith("xdut.xbp.") and name != "xdut.vbpo"}
        values["in"] = state["xdut.vbpo"]

        # Node sets on the fixture's nodes that the channel's point gives
        self.load([node for node in self.list_nodes() if node in values])
        self._set_node_sets(values)
        return self.operating_point()


def measured_capacitors(workdir, temp):
    """C1 and C2 of both filters at the run's corner, from their schematics' capacitor instances."""
    lines, sources = [], {}
    for level in ("bandpass", "lowpass"):
        text = pathlib.Path(f"circuits/{level}.sp").read_text()
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if len(words) >= 4 and words[0].lower().startswith("x") and words[3].lower() == "cap_cmim":
                net = f"{level}_{words[1].lower()}"
                sources.setdefault(net, f"vc{len(sources)}")
                lines.append(" ".join([f"{words[0]}_{level}", net, "0", *words[3:]]))
    lines += [f"{source} {net} 0 dc 0 ac 1" for net, source in sources.items()]
    deck = write_bench(pathlib.Path(workdir) / "capacitors.sp", "* filter capacitors alone", lines)
    session = Session(deck)
    session.run(f"option temp={temp}")
    session.analysis("ac lin 1 50 50", stop=50)
    values = {net: abs(complex(session.vector(f"i({source})")[0])) / (2 * np.pi * 50) for net, source in sources.items()}
    for net in ("bandpass_v1", "bandpass_v2", "lowpass_v1", "lowpass_v2"):
        if net not in values or not values[net] > 1e-12:
            raise BlockError(f"no capacitance measured on {net}")
    return values


@dataclasses.dataclass
class BandPass:
    """The band-pass through its test port at the channel's operating point."""
    estimate: trim.Estimate
    freq: np.ndarray
    response: np.ndarray
    noise_white: float
    noise_flicker: float
    noise_rms: float


def bandpass_figures(channel):
    """f0, Q and gain from an AC sweep of the test port, and the input noise that gives its output noise."""
    progress(f"{channel.name}: band-pass sweep at {channel.temp} C and {channel.vdd} V, code {channel.code}")
    freq, response = channel.ac()
    estimate = trim.estimate_f0(*trim.sweep_window(freq, response))
    noise_freq, spectra, rms = channel.input_noise(estimate.f0_hz)
    _, transimpedance = channel.ac("v(ibp)", noise_freq[0], noise_freq[-1], per_decade=40)
    if transimpedance.size != noise_freq.size:
        raise BlockError("the noise and AC sweeps have different points")
    white, flicker = model.fit_input_noise(noise_freq, spectra["onoise_spectrum"], transimpedance)
    return BandPass(estimate, freq, response, white, flicker, rms)


def model_parameters(channel, bandpass, state):
    """Every model parameter at the channel's conditions and code, from the band-pass figures and the energy block.

    state is the channel's operating point, taken before any tone, since the energy block's node sets come from it.
    """
    temp, vdd, code = channel.temp, channel.vdd, channel.code

    # Squarer and low-pass block at the same conditions and code
    pedestal = pedestal_probes()
    energy = EnergyBlock(f"{channel.name}_energy", workdir=channel.workdir, fixture=energy_fixture(),
                         filters=("lowpass",), probes=(*pedestal, LOWPASS_SOURCE))
    energy.settle_from(state, channel.expected, temp, vdd, code)
    points = {}
    for stop in (SWEEP_PA, -SWEEP_PA):
        step = SWEEP_STEP_PA if stop > 0 else -SWEEP_STEP_PA
        energy.session.analysis(f"dc isig 0 {stop * 1e-12:g} {step * 1e-12:g}", stop=stop * 1e-12)
        drawn = np.real(energy.session.vector("i-sweep"))
        for index, value in enumerate(drawn):
            points[round(float(value) * 1e12, 6)] = tuple(
                float(np.real(energy.session.vector(vector))[index])
                for vector in ("i(vmibp)", "i(v.xdut.vmsq)", "i(vmiout)"))
    table = np.array([points[key] for key in sorted(points)])
    band, squarer, output = table[:, 0] - energy.state["ibp"], table[:, 1], table[:, 2]
    i_sq, offset_x, offset_sq = model.fit_square(band, squarer)
    gain_out, intercept = model.fit_line(squarer, output)

    # Low-pass from a current into its input
    energy.session.alter("isig", "ac=0")
    energy.session.run("alter @i.xdut.ilp[acmag]=1")
    energy.session.analysis("ac dec 20 0.2 20", stop=20)
    lp_freq = np.real(energy.session.vector("frequency"))
    lp_response = np.asarray(energy.session.vector("i(vmiout)"), dtype=complex)
    lp_gain, lp_corner, lp_q = model.fit_lowpass(lp_freq, lp_response)
    i_ped = sum(abs(energy.state[probe]) for probe in pedestal)
    i0_lp = abs(energy.state[LOWPASS_SOURCE])
    capacitors = measured_capacitors(channel.workdir, temp)

    estimate = bandpass.estimate
    c1, c2 = capacitors["bandpass_v1"], capacitors["bandpass_v2"]
    damping = float(np.sqrt(c1 / c2)) / estimate.q
    parameters = {
        "i0": channel.expected.i0,
        "n": model.slope_factor(channel.expected.i0, estimate.f0_hz, c1, c2, temp),
        "vin": state["in"], "vdc": state["xdut.vdc"], "c1": c1, "c2": c2,
        "gain_bp": estimate.gain * damping, "damping": damping,
        "i_sq": i_sq, "offset_x": offset_x, "offset_sq": offset_sq,
        "i_ped": i_ped, "i0_lp": i0_lp,
        "n_lp": model.slope_factor(i0_lp, lp_corner, capacitors["lowpass_v1"], capacitors["lowpass_v2"], temp),
        "c1_lp": capacitors["lowpass_v1"], "c2_lp": capacitors["lowpass_v2"],
        "gain_out": gain_out, "offset_out": intercept - gain_out * (i0_lp + i_ped),
        "i_ref": energy.state["iref"], "i_supply": abs(state["vsup#branch"]),
        "noise_white": bandpass.noise_white, "noise_flicker": bandpass.noise_flicker,
    }
    for key, value in parameters.items():
        progress(f"{channel.name}: {key} = {value:.5g}")
    progress(f"{channel.name}: low-pass gain {lp_gain:.4f}, corner {lp_corner:.3f} Hz, Q {lp_q:.3f}")

    # Keep the parameters and the block laws in the run folder
    with open(channel.workdir / "model_parameters.csv", "w") as handle:
        handle.write("parameter,value\n")
        handle.writelines(f"{key},{value:.9g}\n" for key, value in parameters.items())
    np.savetxt(channel.workdir / "lowpass_response.csv", np.column_stack([lp_freq, lp_response.real, lp_response.imag]),
               delimiter=",", header="freq_hz,re,im", comments="")
    np.savetxt(channel.workdir / "energy_block.csv", np.column_stack([band, squarer, output]), delimiter=",",
               header="band_a,squarer_a,iout_a", comments="")
    return parameters
