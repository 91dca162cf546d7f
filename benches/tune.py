#!/usr/bin/env python3
"""Tuning network bench: the small-signal resonance of the tank at every band and control point."""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from risinj.tuning import TuningError, summarize  # noqa: E402
from risinj.netlist import STDCELLS, DeckError, defines, netlist_text, oscillator_head, run_deck  # noqa: E402
from osc import BANDS, VTUNES, controls, loads  # noqa: E402

TANK_CELLS = ("tank_tune", "vco_core", "bias", "inj_switch", "tank_buf", "cml_buf", "sampler")
START = 3.0e9
STOP = 5.0e9
POINTS = 1001


class ResonanceError(ValueError):
    pass


def fail(message):
    print(f"tune bench: {message}", file=sys.stderr)
    sys.exit(1)


def read_sweep(path):
    """Frequency and the real and imaginary differential impedance from a wrdata file of one ac sweep."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        body = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ResonanceError(f"{path}: {error}") from None
    if header != ["frequency", "zre", "zim"]:
        raise ResonanceError(f"{path}: header {header}, not frequency zre zim")
    if body.ndim != 2 or body.shape[0] < 3 or body.shape[1] != 3:
        raise ResonanceError(f"{path}: rows do not match the header")
    return body[:, 0], body[:, 1] + 1j * body[:, 2]


def resonance(freqs, impedance):
    """Frequency where the differential impedance turns from inductive to capacitive, by linear
    interpolation between the sweep's points."""
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freqs.shape != impedance.shape or freqs.size < 3:
        raise ResonanceError("a sweep needs at least three points of frequency and impedance")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(impedance))):
        raise ResonanceError("a value of the sweep is not finite")
    if not np.all(np.diff(freqs) > 0):
        raise ResonanceError("frequency does not increase")
    reactance = impedance.imag
    turns = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if len(turns) != 1:
        raise ResonanceError(f"{len(turns)} inductive to capacitive turns in the sweep, not one")
    index = turns[0]
    # the pair's negative conductance may exceed the tank's loss, so the real part at the turn
    # can be of either sign; its size must still peak there
    resistance = np.abs(impedance.real)
    peak = int(np.argmax(resistance))
    if peak in (0, freqs.size - 1) or abs(freqs[peak] - freqs[index]) > 0.05 * freqs[index]:
        raise ResonanceError(f"the resistance peaks at {freqs[peak]:.4g} Hz, away from the turn at {freqs[index]:.4g} Hz")
    fraction = reactance[index] / (reactance[index] - reactance[index + 1])
    return freqs[index] + fraction * (freqs[index + 1] - freqs[index])


def stdcells(text, path):
    """The kit's standard cells that the netlists use and do not define, written to path."""
    library = open(STDCELLS).read()
    with open(path, "w") as handle:
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library, re.M | re.S | re.I):
            if not defines(text, match.group(1)):
                handle.write(match.group(0) + "\n\n")


def deck(header, netlist, text, cells, runs):
    lines = oscillator_head("* tune bench", header, netlist, text)
    lines = [line for line in lines if STDCELLS not in line]
    lines += [f'.include "{cells}"',
              ".param b0=0 b1=0 b2=0 dv=0",
              "",
              "* supplies",
              "vsup vdd 0 {vdd}",
              "vgnd vss 0 0",
              "",
              "* bias cell as in the macro",
              "xbias en vbn_bias vbp vcm vdd vss bias",
              ""] + controls() + [""]
    lines += loads(text)
    lines += ["",
              "* impedance probe across the tank",
              "iprobe tank_n tank_p dc 0 ac 1",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    for name, band, vtune in runs:
        lines += [f"alterparam b{bit}={(band >> bit) & 1}" for bit in range(3)]
        lines += [f"alterparam dv={vtune}",
                  "reset",
                  f"ac lin {POINTS} {START:g} {STOP:g}",
                  "let zre = real(v(tank_p) - v(tank_n))",
                  "let zim = imag(v(tank_p) - v(tank_n))",
                  f"wrdata {name} zre zim",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set")
    text = netlist_text(netlist) + netlist_text(header)
    missing = [cell for cell in TANK_CELLS if not defines(text, cell)]
    if missing:
        fail(f"no subcircuit for {', '.join(missing)} in the netlist or the header")

    cells = os.path.join(folder, "stdcells.spice")
    stdcells(text, cells)
    runs = [(f"ac_b{band}_v{index}.txt", band, vtune)
            for band in BANDS for index, vtune in enumerate(VTUNES)]
    try:
        cpu = run_deck(folder, "tune", deck(header, netlist, text, cells, runs), [name for name, _, _ in runs])
    except DeckError as error:
        fail(str(error))

    rows = []
    for name, band, vtune in runs:
        try:
            freq = resonance(*read_sweep(os.path.join(folder, name)))
        except ResonanceError as error:
            fail(f"band {band} at {vtune:+g} V: {error}")
        rows.append((band, vtune, freq / 1e9))
    with open(os.path.join(folder, "tuning.csv"), "w") as handle:
        handle.write("band,vtune,freq\n")
        for band, vtune, freq in rows:
            handle.write(f"{band},{vtune:+.2f},{freq:.5f}\n")

    try:
        figures = summarize(rows)
    except TuningError as error:
        fail(str(error))
    figures["cpu_s"] = cpu
    for key in ("overlap_min_pct", "step_mhz", "fine_mhz", "pair_low_band", "pair_high_band",
                "cover_low_ghz", "cover_high_ghz", "f_center_ghz", "kvco_mhz_per_v", "cpu_s"):
        value = figures[key]
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
