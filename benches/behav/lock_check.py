#!/usr/bin/env python3
"""Lock check of a behavioural loop run from its wrdata file."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
from risinj.lock import LockError, judge  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402


def column(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise WaveError(f"no column {name} among {', '.join(wave)}")


def detuning(time, vtd, detune, kvco, points):
    """Free-running detuning from the tuning voltage, averaged over 20 ns around each point."""
    rows = []
    for point in points:
        inside = np.abs(time - point) <= 10e-9
        if not np.any(inside):
            raise WaveError(f"no samples near {point * 1e9:g} ns")
        rows.append((point, detune + kvco * vtd[inside].mean()))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("--detune", type=float, help="free-running offset from 4 GHz at vtune 0, in Hz")
    parser.add_argument("--kvco", type=float, default=142.4e6, help="Hz per volt of vtune_p - vtune_n")
    args = parser.parse_args()

    try:
        wave = read_wrdata(args.wave)
        time = wave["time"]
        ref_edges = crossings(time, column(wave, "ref"), 0.9)
        out_edges = crossings(time, column(wave, "vdiff"), 0.0)
        lock = judge(ref_edges, out_edges)
        print(f"locked = {int(lock.locked)}")
        print(f"settle_ns = {(lock.settle_s + ref_edges[0]) * 1e9:.4g}")
        print(f"timing_error_ps = {lock.error_s * 1e12:.4g}")
        print(f"timing_spread_ps = {lock.spread_s * 1e12:.4g}")
        print(f"timing_drift_ps = {lock.drift_s * 1e12:.4g}")
        if args.detune is not None:
            vtd = column(wave, "vtd")
            points = np.array([10, 100, 200, 300, 500, 700, 900, 990]) * 1e-9
            rows = dict(detuning(time, vtd, args.detune, args.kvco, points))
            for point, value in rows.items():
                print(f"detune_mhz_at_{point * 1e9:.0f}ns = {value / 1e6:.4g}")
            # the exponential gets its own asymptote, because tracking settles where
            # the held voltage is zero and not at zero detuning
            first, middle, last = (rows[point * 1e-9] for point in (100, 500, 900))
            ratio = (last - middle) / (middle - first) if middle != first else 0.0
            if 0 < ratio < 1:
                tau = 400e-9 / -np.log(ratio)
                final = middle + (last - middle) / (1 - ratio)
                print(f"track_bw_khz = {1 / (2 * np.pi * tau) / 1e3:.4g}")
                print(f"detune_final_mhz = {final / 1e6:.4g}")
            else:
                print("track_bw_khz = nan")
    except (WaveError, LockError) as error:
        print(f"lock_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
