#!/usr/bin/env python3
"""Whole-deck lock runs from a phase error: acquisition and injection with tracking, side by side on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lock import (ACQ_DETUNE, ACQ_ERROR, ACQ_PROBES, HOLD_CYCLES, INJ_DETUNE, INJ_ERROR, OUT_PERIOD, PROBES,  # noqa: E402
                  FREE_PROBES, TARGET, Bench, BenchError, wrap)
from lock_decks import REF_PERIOD, DeckError, header  # noqa: E402
from risinj.injection import InjectionError  # noqa: E402
from risinj.lock import LockError, judge  # noqa: E402
from risinj.placement import PlacementError, injection_placement, pfd_placement, tank_errors  # noqa: E402
from risinj.tuning import TuningError, control_for, frequency_at  # noqa: E402
from risinj.wave import WaveError, crossings  # noqa: E402

RELEASE = 20e-9
STOP = {"acq": RELEASE + 1.0e-6, "inj": RELEASE + HOLD_CYCLES * REF_PERIOD + 0.6e-6}


def whole(bench, runs):
    jobs = bench.beta_job("beta_deck", bench.free.tank(), bench.points[1][1], 0.0)
    control = {"acq": control_for(bench.points, TARGET + ACQ_DETUNE), "inj": control_for(bench.points, TARGET + INJ_DETUNE)}
    for run in runs:
        jobs[f"pre_{run}"] = bench.deck(f"{run} preroll", bench.band, control[run], RELEASE, FREE_PROBES)
    waves = bench.run(jobs)
    bench.figures["deck_beta"], lock_offset, steps = bench.beta(waves["beta_deck"])
    bench.figures["deck_beta_up"], bench.figures["deck_beta_down"] = steps
    bench.figures["deck_lock_offset_ps"] = lock_offset * 1e12

    hold = HOLD_CYCLES * REF_PERIOD
    jobs = {}
    if "acq" in runs:
        wave = waves["pre_acq"]
        delay, _ = pfd_placement(wave.edges("v(ref)"), wave.edges("v(xdut.refc)"), wave.edges("v(xdut.fb_i)"),
                                 RELEASE, ACQ_ERROR, REF_PERIOD)
        jobs["acq"] = bench.deck("whole deck, acquisition", bench.band, control["acq"], STOP["acq"], ACQ_PROBES,
                                 ref_delay=float(np.mod(delay - bench.pad_lag, REF_PERIOD)), pump_at=RELEASE)
    if "inj" in runs:
        # falling crossing on the pulse centre, the state of the first lock
        delay = injection_placement(waves["pre_inj"].tank(), RELEASE, lock_offset + OUT_PERIOD / 2 + bench.pad_lag,
                                    INJ_ERROR, REF_PERIOD)
        jobs["inj"] = bench.deck("whole deck, injection with tracking", bench.band, control["inj"], STOP["inj"],
                                 PROBES, ref_delay=delay, inj_at=RELEASE - 1e-9, pump_at=RELEASE + hold,
                                 tracking=True)
    waves = bench.run(jobs)

    results = {}
    for run in runs:
        wave = waves[run]
        ref = wave.edges("v(ref)")
        ref = ref[ref > RELEASE]
        out = crossings(wave.time, wave.data["v(out_p)"] - wave.data["v(out_n)"], 0.0)
        lock = judge(ref, out)
        control_wave = wave.control()
        bench.record(run, lock, control_wave[wave.time > RELEASE])
        bench.traces[{"acq": "deck, acquisition", "inj": "deck, injection with tracking"}[run]] = (wave.time, control_wave)
        bench.figures[f"{run}_cpu_s_per_ns"] = bench.cpu[run] / (STOP[run] * 1e9)
        if run == "acq":
            refc, feedback = wave.edges("v(xdut.refc)"), wave.edges("v(xdut.fb_i)")
            first = feedback[feedback > RELEASE][0]
            bench.figures["acq_start_error_ns"] = wrap(first - refc[np.argmin(np.abs(refc - first))], REF_PERIOD) * 1e9
            results[run] = lock.locked
        else:
            inside = ref[ref < wave.time[-1] - lock_offset - OUT_PERIOD]
            errors = tank_errors(inside, wave.tank(), wave.tank(False), lock_offset, OUT_PERIOD)
            final = float(np.mean(errors[-20:]))
            bench.figures["inj_start_error_ps"] = (errors[0] - final) * 1e12
            bench.figures["inj_pull_in_ns"] = Bench.pull_in(wave, inside, errors, final)
            start = float(np.mean(control_wave[(wave.time > RELEASE + hold - 8e-9) & (wave.time < RELEASE + hold)]))
            end = float(np.mean(control_wave[wave.time > wave.time[-1] - 20e-9]))
            detune = [(frequency_at(bench.points, value) - TARGET) / 1e6 for value in (start, end)]
            bench.figures["inj_detune_start_mhz"], bench.figures["inj_detune_end_mhz"] = detune
            bench.figures["inj_tracked"] = int(abs(detune[1]) < abs(detune[0]))
            results[run] = lock.locked and abs(detune[1]) < abs(detune[0])
    return results


def main():
    from lock import plot

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--folder", default="build/run/lock_deck")
    parser.add_argument("--runs", default="acq,inj", help="comma-separated runs (acq, inj)")
    parser.add_argument("--width", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()
    runs = options.runs.split(",")
    if not runs or not set(runs) <= {"acq", "inj"}:
        parser.error(f"unknown runs {options.runs}")

    folder = Path(options.folder).resolve() / options.corner
    header_path, netlist, vdd = header(options.corner, folder)
    bench = Bench(folder, header_path, netlist, vdd, options.corner, options.width)
    failed = None
    results = {}
    try:
        bench.choose_band()
        bench.free_running()
        bench.centre = bench.real["centre"]
        results = whole(bench, runs)
    except (DeckError, WaveError, LockError, PlacementError, InjectionError, TuningError, BenchError, KeyError, IndexError) as error:
        failed = f"{type(error).__name__}: {error}"

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    total = sum(bench.cpu.values())
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {total:.1f}")
    if bench.traces:
        plot(bench.traces, folder / "lock.png", options.corner)
    if failed:
        print(f"lock-deck: {failed}", file=sys.stderr)
        return 1
    print(f"locked = {int(all(results.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
