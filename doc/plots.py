#!/usr/bin/env python3
# Datasheet plots from a whole sign-off run and a records run

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gamma import trim  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


class PlotError(Exception):
    pass


def read_csv(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no file at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise PlotError(f"{path} lacks the columns {', '.join(columns)}")
    return rows


def number(text):
    return float(text) if text not in ("", None) else np.nan


def finish(figure, path, source):
    """Stamp the source run under the plot and write it small."""
    figure.text(0.01, 0.01, source, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def bandpass(run, out, source):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = read_csv(run / "spec" / "model" / corner / "bandpass_response.csv", ("freq_hz", "re", "im"))
        freq = np.array([number(row["freq_hz"]) for row in rows])
        gain = np.abs(np.array([number(row["re"]) + 1j * number(row["im"]) for row in rows]))
        axis.semilogx(freq, 20 * np.log10(gain), color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ibp / iin (dB)")
    axis.set_title("Band-pass response after trim, at each corner's own conditions")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, out / "bandpass_corners.png", source)


def f0_conditions(run, out, source):
    rows = read_csv(run / "spec" / "values.csv", ("row", "where", "value"))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = {}
        for row in rows:
            words = row["where"].split()
            if row["row"] not in ("f0_trimmed", "f0_fixed_code") or words[0] != corner:
                continue
            settings = dict(word.split("=") for word in words[1:])
            points[(float(settings["temp"]), float(settings["vdd"]))] = float(row["value"])
        if len(points) != 5:
            raise PlotError(f"{corner} has {len(points)} f0 points in {run}, 5 expected")
        trimmed = points.pop((27.0, 0.7))
        for vdd, style in ((0.65, "--"), (0.8, "-")):
            temps = (0.0, 50.0)
            axis.plot(temps, [points[(temp, vdd)] for temp in temps], style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, {vdd} V")
        axis.plot([27.0], [trimmed], marker="s", color=COLOURS[corner], linestyle="none")
    axis.axhspan(45.0, 55.0, color="green", alpha=0.07)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 (Hz)")
    axis.set_title("f0 with the code trimmed at 27 C and 0.7 V (squares)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    finish(figure, out / "f0_conditions.png", source)


def trim_law(run, out, source):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = run / "spec" / "trimlaw" / corner / "trimlaw_codes.txt"
        if not path.is_file():
            raise PlotError(f"no file at {path}")
        law = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0].isdigit():
                law[int(words[0])] = float(words[1])
        if sorted(law) != list(trim.CODES):
            raise PlotError(f"{path} does not hold all {len(trim.CODES)} codes")
        codes = np.array(trim.CODES)
        axis.plot(codes, [law[code] / law[trim.MID_CODE] for code in codes], color=COLOURS[corner], label=corner)
    axis.axhline(0.7, color="grey", linewidth=0.5)
    axis.axhline(1.3, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("trimmed I0 / mid-code I0")
    axis.set_title("Trim law of the bias blocks")
    axis.grid(True, alpha=0.3)
    axis.legend()
    finish(figure, out / "trim_law.png", source)


def amplitude(records, out, source):
    rows = read_csv(records / "records_amplitude.csv", ("amplitude_pa", "model_pa", "square_law_pa", "transistors_pa"))
    values = {key: np.array([number(row[key]) for row in rows])
              for key in ("amplitude_pa", "model_pa", "square_law_pa", "transistors_pa")}
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(values["amplitude_pa"], values["square_law_pa"], ":", color="grey", label="square law through 100 pA")
    axis.loglog(values["amplitude_pa"], values["model_pa"], "-o", color="black", markersize=3,
                label="model (no run above 150 pA, see doc/records.rst)")
    known = np.isfinite(values["transistors_pa"])
    axis.loglog(values["amplitude_pa"][known], values["transistors_pa"][known], "s", color="tab:red",
                label="transistors")
    axis.set_xlabel("tone amplitude at 50 Hz (pA peak)")
    axis.set_ylabel("settled output (pA)")
    axis.set_title("Energy output against amplitude")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, out / "energy_amplitude.png", source)


def frequency(records, out, source):
    rows = read_csv(records / "records_frequency.csv", ("frequency_hz", "model_pa", "transistors_pa"))
    values = {key: np.array([number(row[key]) for row in rows]) for key in ("frequency_hz", "model_pa", "transistors_pa")}
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(values["frequency_hz"], values["model_pa"], "-o", color="black", markersize=3, label="model")
    known = np.isfinite(values["transistors_pa"])
    axis.loglog(values["frequency_hz"][known], values["transistors_pa"][known], "s", color="tab:red",
                label="transistors")
    axis.set_xlabel("tone frequency (Hz)")
    axis.set_ylabel("settled output for 100 pA (pA)")
    axis.set_title("Energy output against frequency")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    finish(figure, out / "energy_frequency.png", source)


def burst(records, out, source):
    path = records / "records_burst_model.csv"
    rows = read_csv(path, ("time_s", "iout_a"))
    time = np.array([number(row["time_s"]) for row in rows])
    current = np.array([number(row["iout_a"]) for row in rows])
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(time, current * 1e12, color="black", linewidth=0.6)
    axis.axvspan(0.2, 0.7, color="tab:blue", alpha=0.08, label="100 pA, 50 Hz burst")
    axis.set_xlabel("time (s)")
    axis.set_ylabel("iout (pA)")
    axis.set_title("Energy output for a tone burst (model)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    finish(figure, out / "energy_burst.png", source)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots")
    parser.add_argument("--run", required=True, type=pathlib.Path, help="build/signoff/gamma_channel of a whole run")
    parser.add_argument("--run-name", required=True, help="the run, as the plots name it")
    parser.add_argument("--records", required=True, type=pathlib.Path, help="run folder of the records bench")
    parser.add_argument("--records-name", required=True, help="the records run, as the plots name it")
    parser.add_argument("--out", default=pathlib.Path("doc"), type=pathlib.Path)
    options = parser.parse_args()

    stamp = f"doc/plots.py from {options.run_name}"
    bandpass(options.run, options.out, stamp + ", model bench (extracted band-pass core)")
    f0_conditions(options.run, options.out, stamp + ", bandpass bench (extracted band-pass core)")
    trim_law(options.run, options.out, stamp + ", trimlaw bench (schematic)")
    records_stamp = f"doc/plots.py from {options.records_name}, records bench (model; transistors with the extracted core)"
    amplitude(options.records, options.out, records_stamp)
    frequency(options.records, options.out, records_stamp)
    burst(options.records, options.out, f"doc/plots.py from {options.records_name}, records bench (model)")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
