#!/usr/bin/env python3
"""Phase noise of the 4 GHz output by source, redrawn from the noise_spectra.csv of a model or noise bench run."""

import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from risinj.loop import F_TARGET  # noqa: E402
from risinj.noise import NoiseError, level_dbc, rms_jitter, spectrum  # noqa: E402

RUN_PREFIX = "# run: "
SUFFIX = "_s2_per_hz"

# the file holds six digits, so the total and the sum of its sources agree to about 1e-6
SUM_TOLERANCE = 1e-4


def read_spectra(path):
    """Frequency, the spectra by name (total included) and the run that wrote them."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith(RUN_PREFIX) or not lines[0][len(RUN_PREFIX):].strip():
        raise NoiseError(f"{path}: the first line does not name the run")
    run = lines[0][len(RUN_PREFIX):].strip()
    rows = list(csv.reader(line for line in lines[1:] if line.strip()))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or not all(name.endswith(SUFFIX) for name in rows[0][1:]):
        raise NoiseError(f"{path}: no frequency_hz column and density columns under it")
    names = [name.removesuffix(SUFFIX) for name in rows[0][1:]]
    if "total" not in names or len(names) < 2 or len(set(names)) != len(names):
        raise NoiseError(f"{path}: no total column beside the sources, or a column twice")
    if any(len(row) != len(rows[0]) for row in rows[1:]):
        raise NoiseError(f"{path}: a row of the wrong length")
    try:
        body = np.array(rows[1:], dtype=float)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    frequency = body[:, 0]
    spectra = {name: spectrum(frequency, body[:, index + 1])[1] for index, name in enumerate(names)}
    sources = sum(density for name, density in spectra.items() if name != "total")
    if not np.allclose(sources, spectra["total"], rtol=SUM_TOLERANCE, atol=0):
        raise NoiseError(f"{path}: the total is not the sum of the sources")
    return frequency, spectra, run


def draw(frequency, spectra, run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=80)
    for name, density in spectra.items():
        if name == "total" or not np.any(density > 0):
            continue
        label = f"{name} {rms_jitter(frequency, density) * 1e15:.1f} fs"
        axes.semilogx(frequency, level_dbc(np.maximum(density, 1e-60), F_TARGET), linewidth=1.2, label=label)
    total = spectra["total"]
    axes.semilogx(frequency, level_dbc(total, F_TARGET), "k", linewidth=2,
                  label=f"total {rms_jitter(frequency, total) * 1e15:.1f} fs")
    axes.set_ylim(-180, -80)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{run}\nestimate from simulated sensitivities and device noise", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"benches/noise_figure.py from the spectra of {run}"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="noise_spectra.csv of one corner")
    parser.add_argument("figure", help="PNG to write")
    args = parser.parse_args()
    try:
        frequency, spectra, run = read_spectra(args.spectra)
    except NoiseError as error:
        print(f"noise figure: {error}", file=sys.stderr)
        sys.exit(1)
    draw(frequency, spectra, run, args.figure)


if __name__ == "__main__":
    main()
