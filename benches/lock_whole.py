#!/usr/bin/env python3
"""Whole-deck lock runs from a phase error: acquisition and injection with tracking, side by side on transistors."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lock import (ACQ_DETUNE, ACQ_ERROR, ACQ_PROBES, HOLD_CYCLES, INJ_DETUNE, INJ_ERROR, OUT_PERIOD, PROBES,  # noqa: E402
                  FREE_PROBES, ROOT, TARGET, Bench, BenchError, Wave, wrap)
from lock_decks import CORNERS, REF_PERIOD, DeckError, header  # noqa: E402
from risinj.agreement import AgreementError, pfd_places  # noqa: E402
from risinj.injection import InjectionError  # noqa: E402
from risinj.lock import LockError, judge  # noqa: E402
from risinj.placement import PlacementError, injection_placement, pfd_placement, tank_errors  # noqa: E402
from risinj.tuning import TuningError, control_for, frequency_at  # noqa: E402
from risinj.wave import WaveError, crossings  # noqa: E402

RELEASE = 20e-9
STOP = {"acq": RELEASE + 1.0e-6, "inj": RELEASE + HOLD_CYCLES * REF_PERIOD + 0.6e-6}
TITLES = {"acq": "acquisition", "inj": "injection with tracking"}

# progress of the ngspice runs, read from their logs and /proc while they run
POLL_S = 5
REPORT_S = 120


def clock():
    return time.strftime("%H:%M:%S", time.gmtime())


def say(text):
    print(f"{clock()} {text}", flush=True)


def stop_time(deck):
    found = re.search(r"^tran \S+ (\S+)", deck, re.M)
    return float(found.group(1)) if found else float("nan")


def simulated(log):
    """Last time point that ngspice has reported in its log (s), or None."""
    try:
        with open(log, "rb") as handle:
            handle.seek(max(0, os.path.getsize(log) - 400))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return None
    found = re.findall(r"Reference value :\s*(\S+)", tail)
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def children():
    """CPU seconds of each running child of this process, by its working folder."""
    found = {}
    tick = os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            if int(fields[1]) != os.getpid():
                continue
            found[os.readlink(entry / "cwd")] = (int(fields[11]) + int(fields[12])) / tick
        except (OSError, IndexError, ValueError):
            continue
    return found


class Whole(Bench):
    """The lock bench's runs, each part reported as it starts, runs and ends."""

    part = "runs"

    def run(self, jobs):
        stops = {name: stop_time(decks[0]) for name, decks in jobs.items()}
        listing = ", ".join(f"{name} ({stops[name] * 1e9:.0f} ns)" for name in jobs)
        say(f"{self.part}: started {listing}; ngspice logs in {self.folder}/<run>/ngspice.log")
        outcome = {}

        def work():
            try:
                outcome["waves"] = Bench.run(self, jobs)
            except BaseException as error:
                outcome["error"] = error

        worker = threading.Thread(target=work, daemon=True)
        worker.start()
        seen, running, reported = {}, set(), time.monotonic()
        while worker.is_alive():
            worker.join(POLL_S)
            now = children()
            for name in jobs:
                where = os.fspath(self.folder / name)
                if where in now:
                    seen[name] = now[where]
                    running.add(name)
                elif name in running:
                    running.discard(name)
                    at = simulated(self.folder / name / "ngspice.log")
                    reached = f"its last time point at {at * 1e9:.1f} ns" if at else "no time point"
                    say(f"{self.part}: {name} ended with {reached} of {stops[name] * 1e9:.0f} ns, "
                        f"about {seen[name]:.0f} CPU s")
            if running and time.monotonic() - reported >= REPORT_S:
                reported = time.monotonic()
                states = []
                for name in sorted(running):
                    at = simulated(self.folder / name / "ngspice.log")
                    reached = f"{at * 1e9:.1f} of {stops[name] * 1e9:.0f} ns" if at else "operating point"
                    states.append(f"{name} {reached}, {seen[name]:.0f} CPU s")
                say(f"{self.part}: " + "; ".join(states))
        if "error" in outcome:
            say(f"{self.part}: failed")
            raise outcome["error"]
        say(f"{self.part}: done, " + ", ".join(f"{name} {self.cpu[name]:.0f} CPU s" for name in jobs))
        return outcome["waves"]

    def choose_band(self):
        self.part = "band choice"
        super().choose_band()

    def free_running(self):
        self.part = "free running"
        super().free_running()


def whole(bench, runs):
    jobs = bench.beta_job("beta_deck", bench.free.tank(), bench.points[1][1], 0.0)
    control = {"acq": control_for(bench.points, TARGET + ACQ_DETUNE), "inj": control_for(bench.points, TARGET + INJ_DETUNE)}
    for run in runs:
        jobs[f"pre_{run}"] = bench.deck(f"{run} preroll", bench.band, control[run], RELEASE, FREE_PROBES)
    bench.part = "beta and prerolls"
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
    bench.part = " and ".join(TITLES[run] for run in runs)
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


def commit():
    """The checked-out commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=ROOT).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changed else head


def read_record(folder):
    try:
        lines = (folder / "run.txt").read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no run record: {error}") from None
    record = dict(line.split(" = ", 1) for line in lines if " = " in line)
    if not {"commit", "command", "corner"} <= set(record):
        raise BenchError(f"{folder / 'run.txt'} lacks the commit, command or corner")
    return record


def plot(folder, path):
    """Control and the divided edge at the PFD against time, from the saved waves of a run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = read_record(folder)
    vdd = CORNERS[record["corner"]][1]
    runs = [run for run in TITLES if (folder / run / "wave.txt").exists()]
    if not runs:
        raise BenchError(f"no acquisition or injection waves in {folder}")
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for run in runs:
        wave = Wave(folder / run, vdd)
        axes[0].plot(wave.time * 1e9, wave.control() * 1e3, linewidth=0.8, label=TITLES[run])
        if run == "acq":
            refc = wave.edges("v(xdut.refc)")
            refc = refc[(refc > RELEASE) & (refc < wave.time[-1] - REF_PERIOD / 2)]
            places = pfd_places(wave.edges("v(xdut.up)"), wave.edges("v(xdut.dn)"), refc)
            axes[1].plot(refc * 1e9, places * 1e12, ".", markersize=2)
    axes[0].set_ylabel("vtune_p - vtune_n (mV)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("acquisition, DN less UP (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[0].set_title(f"whole transistor deck at {record['corner']} (schematic netlists)\n"
                      f"commit {record['commit']}, {record['command']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--folder", default="build/run/lock_deck")
    parser.add_argument("--runs", default="acq,inj", help="comma-separated runs (acq, inj)")
    parser.add_argument("--width", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--redraw", metavar="PNG", help="draw the last run's figure again to this file; runs nothing")
    options = parser.parse_args()
    runs = options.runs.split(",")
    if not runs or not set(runs) <= {"acq", "inj"}:
        parser.error(f"unknown runs {options.runs}")

    folder = Path(options.folder).resolve() / options.corner
    if options.redraw:
        try:
            plot(folder, options.redraw)
        except (BenchError, WaveError, AgreementError, KeyError, ValueError) as error:
            print(f"lock-deck: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
        say(f"drew {options.redraw} from {folder}")
        return 0

    header_path, netlist, vdd = header(options.corner, folder)
    for run in TITLES:
        for stale in (folder / run / "wave.txt", folder / "lock.png"):
            stale.unlink(missing_ok=True)
    command = " ".join(["python3", "benches/lock_whole.py"] + sys.argv[1:])
    (folder / "run.txt").write_text(f"commit = {commit()}\ncommand = {command}\ncorner = {options.corner}\n"
                                    f"started = {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC\n")
    bench = Whole(folder, header_path, netlist, vdd, options.corner, options.width)
    failed = None
    results = {}
    say(f"whole-deck lock runs at {options.corner} in {folder}")
    try:
        bench.choose_band()
        bench.free_running()
        bench.centre = bench.real["centre"]
        results = whole(bench, runs)
    except (DeckError, WaveError, LockError, PlacementError, InjectionError, TuningError, BenchError, KeyError,
            IndexError) as error:
        failed = f"{type(error).__name__}: {error}"

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    total = sum(bench.cpu.values())
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {total:.1f}")
    if any((folder / run / "wave.txt").exists() for run in TITLES):
        try:
            plot(folder, folder / "lock.png")
            print(f"figure = {folder / 'lock.png'}")
        except (BenchError, WaveError, AgreementError, KeyError, ValueError) as error:
            failed = failed or f"no figure: {type(error).__name__}: {error}"
    if failed:
        print(f"lock-deck: {failed}", file=sys.stderr)
        return 1
    print(f"locked = {int(all(results.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
