#!/usr/bin/env python3
"""The whole-deck acquisition of a lock-deck run against the loop model started from the same state,
as the divided edge's place at the PFD against time over the whole settling."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lock import BETA_RELEASE, BETA_SETTLE, CORNERS_TEMP, FREE_CONTROLS, SKIP, Bench, BenchError, Wave  # noqa: E402
from lock_decks import CORNERS, REF_PERIOD  # noqa: E402
from lock_whole import RELEASE, commit, read_record, say  # noqa: E402
from risinj.agreement import (SETTLED_CYCLES, AgreementError, deck_params, deck_settling, lock_lag,  # noqa: E402
                              model_settling, samples, settling_difference, start_read)
from risinj.detector import DetectorError, pulse_centres  # noqa: E402
from risinj.injection import InjectionError  # noqa: E402
from risinj.loop import ParamError  # noqa: E402
from risinj.netlist import netlist_text  # noqa: E402
from risinj.placement import PlacementError  # noqa: E402
from risinj.wave import WaveError  # noqa: E402

GOAL_PCT = 20.0
COLUMNS = ["time_ns", "deck_ps", "model_ps"]


def deck_band(deck, vdd):
    """The band that a lock-deck run's deck sets on band0 to band2."""
    band = 0
    for bit in range(3):
        found = re.search(rf"^vband{bit} band{bit}_src 0 dc (\S+)$", deck, re.M)
        if not found:
            raise BenchError(f"band{bit} is not set in the deck")
        band |= int(float(found.group(1)) > vdd / 2) << bit
    return band


def model_params(bench, folder, label, temperature):
    """The loop model's parameters from the run's own waves and the blocks at the corner."""
    import model as model_bench

    bench.points = [(control, Wave(folder / f"free{index}", bench.vdd).frequency(SKIP))
                    for index, control in enumerate(FREE_CONTROLS)]
    zero = Wave(folder / "free1", bench.vdd)
    bench.centre = zero.centre()
    beta_wave = Wave(folder / "beta_deck", bench.vdd)
    beta, _, _ = bench.beta(beta_wave)

    # the lag enters injection only; it is read from the beta run as the lock bench reads it
    centres = pulse_centres(beta_wave.time, beta_wave.data["v(xdut.inj_g)"], bench.vdd / 2)
    centres = centres[centres > BETA_RELEASE - 0.5e-9]
    errors, drifts = bench.pulse_errors(beta_wave, centres)
    settled = slice(BETA_SETTLE - 4, BETA_SETTLE)
    lag = lock_lag(beta, errors[settled], drifts[settled][:-1])

    start = sum(os.times()[2:4])
    env = {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"), "vdd": bench.vdd}
    env["text"] = netlist_text(env["netlist"])
    runner = model_bench.Runner(os.fspath(folder / "settling" / "blocks"))
    try:
        blocks = model_bench.blocks(runner, env, zero.swing(SKIP), zero.middle(SKIP))
    except (model_bench.BenchError, model_bench.PumpError, model_bench.FitError) as error:
        raise BenchError(f"the model's block runs: {error}") from None
    bench.cpu["blocks"] = sum(os.times()[2:4]) - start
    bench.figures.update({f"blocks_{name}": value for name, value in blocks["figures"].items()})
    params = deck_params(label, bench.band, bench.points, beta, lag, blocks, temperature)
    params.save(folder / "settling" / "params.toml")
    bench.figures["deck_beta"] = beta
    return params


def compare(bench, folder, params, temperature):
    wave = Wave(folder / "acq", bench.vdd)
    edges, deck, skew = deck_settling(wave.edges("v(xdut.refc)"), wave.edges("v(xdut.fb_i)"),
                                      wave.edges("v(xdut.up)"), wave.edges("v(xdut.dn)"), RELEASE, wave.time[-1])
    control = wave.control()
    capacitor = wave.data["v(xdut.xlpf.za)"] - wave.data["v(xdut.xlpf.zb)"]
    at = [start_read(edges[0], deck[0])]
    start = (float(deck[0]), float(samples(wave.time, control, at)[0]), float(samples(wave.time, capacitor, at)[0]))
    settled = wave.time >= edges[-1] - SETTLED_CYCLES * REF_PERIOD
    rest = float(np.mean(control[settled]))
    model = model_settling(params, bench.band, rest, start, len(edges), temperature)
    share, worst = settling_difference(model, deck)
    bench.figures.update({
        "settle_start_error_ps": deck[0] * 1e12,
        "settle_start_control_mv": start[1] * 1e3,
        "settle_start_c1_mv": start[2] * 1e3,
        "settle_rest_control_mv": rest * 1e3,
        "settle_pin_skew_ps": skew * 1e12,
        "settle_deck_end_ps": float(np.mean(deck[-SETTLED_CYCLES:])) * 1e12,
        "settle_deck_end_ps_per_cycle": float(np.mean(np.diff(deck[-SETTLED_CYCLES:]))) * 1e12,
        "settle_cycles": len(edges),
        "settle_deck_overshoot_ps": float(np.max(-np.sign(deck[0]) * deck)) * 1e12,
        "settle_model_overshoot_ps": float(np.max(-np.sign(deck[0]) * model)) * 1e12,
        "settle_largest_difference_ps": abs(float(model[worst] - deck[worst])) * 1e12,
        "settle_largest_difference_at_ns": (edges[worst] - edges[0]) * 1e9,
        "settle_difference_pct": share,
    })
    return np.column_stack([(edges - edges[0]) * 1e9, deck * 1e12, model * 1e12])


def write_curves(path, curves, notes):
    lines = [f"# {note}" for note in notes] + [" ".join(COLUMNS)]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in curves]
    path.write_text("\n".join(lines) + "\n")


def read_curves(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no comparison to draw: {error}") from None
    notes = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or body[0].split() != COLUMNS:
        raise BenchError(f"{path}: no {' '.join(COLUMNS)} header")
    try:
        curves = np.array([[float(value) for value in line.split()] for line in body[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if curves.ndim != 2 or curves.shape[1] != len(COLUMNS) or len(curves) < 2 or not np.all(np.isfinite(curves)):
        raise BenchError(f"{path}: garbled rows")
    return curves, notes


def plot(curves, notes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7.0, 3.8))
    axis.plot(curves[:, 0], curves[:, 1], linewidth=1.2, label="whole transistor deck (schematic)")
    axis.plot(curves[:, 0], curves[:, 2], "--", linewidth=1.0, label="loop model, same start")
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from the first reference edge after the enable (ns)")
    axis.set_ylabel("divided less reference edge at the PFD (ps)")
    axis.set_title("\n".join(notes), fontsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--folder", default="build/run/lock_deck", help="the lock-deck run's folder")
    parser.add_argument("--redraw", metavar="PNG", help="draw the last comparison again to this file; runs nothing")
    options = parser.parse_args()
    folder = Path(options.folder).resolve() / options.corner
    where = folder / "settling"
    if options.redraw:
        try:
            plot(*read_curves(where / "curves.txt"), options.redraw)
        except BenchError as error:
            print(f"lock-settling: {error}", file=sys.stderr)
            return 1
        say(f"drew {options.redraw} from {where / 'curves.txt'}")
        return 0

    vdd = CORNERS[options.corner][1]
    temperature = float(CORNERS_TEMP[options.corner])
    bench = Bench(folder, folder / "header.spice", folder / "cells.spice", vdd, options.corner, 1)
    where.mkdir(parents=True, exist_ok=True)
    (where / "curves.txt").unlink(missing_ok=True)
    failed = None
    try:
        record = read_record(folder)
        if record["corner"] != options.corner:
            raise BenchError(f"{folder} holds a run at {record['corner']}")
        bench.band = deck_band((folder / "acq" / "run.sp").read_text(), vdd)
        bench.figures["band"] = bench.band
        say(f"model blocks at {options.corner} in {where / 'blocks'}")
        params = model_params(bench, folder, f"benches/lock_settling.py on {folder}", temperature)
        curves = compare(bench, folder, params, temperature)
        notes = [f"whole deck at {options.corner}: commit {record['commit']}, {record['command']}",
                 f"model: commit {commit()}, {' '.join(['python3', 'benches/lock_settling.py'] + sys.argv[1:])}",
                 f"largest difference {bench.figures['settle_difference_pct']:.1f}% of the initial error"]
        write_curves(where / "curves.txt", curves, notes)
        plot(curves, notes, where / "settling.png")
    except (OSError, AgreementError, BenchError, DetectorError, InjectionError, ParamError, PlacementError,
            WaveError, KeyError, IndexError) as error:
        failed = f"{type(error).__name__}: {error}"

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    if failed:
        print(f"lock-settling: {failed}", file=sys.stderr)
        return 1
    print(f"figure = {where / 'settling.png'}")
    print(f"settle_within_goal = {int(bench.figures['settle_difference_pct'] <= GOAL_PCT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
