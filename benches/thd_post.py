#!/usr/bin/env python3
# Harmonic distortion of the band-pass output written by the thd deck

import os
import pathlib
import sys

import numpy as np

from gamma.spectrum import SpectrumError, thd_percent

PERIODS = 10


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd_ibp.txt"
    if not path.is_file():
        raise SpectrumError(f"no band-pass record at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise SpectrumError(f"{path} has no current column")
    print(f"thd_pct = {thd_percent(data[:, 0], data[:, 1], 50.0, PERIODS):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SpectrumError, ValueError) as error:
        print(f"thd post failed: {error}", file=sys.stderr)
        sys.exit(1)
