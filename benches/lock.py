#!/usr/bin/env python3
"""Whole-deck lock bench: acquisition and injection with tracking, side by side on transistors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from risinj.lock import LockError, cycles, deviation, judge  # noqa: E402
from risinj.tuning import TuningError, control_for, frequency_at  # noqa: E402
from risinj.wave import WaveError, crossings, frequency, read_wrdata  # noqa: E402

UPPER = ["spice/coil.spice", "spice/osc.spice", "spice/div16.spice", "spice/risinj.spice"]

# band nearest 4 GHz with the control at vcm, from the oscillator bench at each corner
PRESET_BAND = {"tt": 4, "ss_hot": 6, "ff_cold": 1}

# free-running points that place the preset control, and the detuning each run starts from
FREE_CONTROLS = (-0.4, 0.0, 0.4)
FREE_STOP = 40e-9
TARGET = 4.0e9
DETUNE = {"acq": 1e6, "inj": 2e6}

REF_PERIOD = 4e-9
RELEASE = 60e-9
HOLD = 40e-9
STOP = {"acq": 1.0e-6, "inj": 0.6e-6}
# acquisition starts with the divider this far ahead of the reference at the PFD
PFD_ERROR = -0.4e-9
REF_DELAY = {"inj": 3.967e-9}
STEP = 5e-12

FREE_PROBES = ["v(ref)", "v(xdut.refc)", "v(xdut.fb_i)", "v(xdut.tank_p)", "v(xdut.tank_n)"]
PROBES = ["v(ref)", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(out_p)", "v(out_n)",
          "v(xdut.vtune_p)", "v(xdut.vtune_n)", "v(xdut.fb_i)", "v(xdut.refc)", "v(pol)", "v(lock_smp)"]


def level(name, value, vdd, at=None, after=None):
    """A control input from a source through 1 kOhm, with a 100 ps edge at time at."""
    start = vdd if value else 0.0
    if at is None:
        wave = f"dc {start}"
    else:
        end = vdd if after else 0.0
        wave = f"pwl(0 {start} {at:.4g} {start} {at + 100e-12:.4g} {end})"
    return f"v{name} {name}_src 0 {wave}\nr{name} {name}_src {name} 1k\n"


def deck(run, header, netlist, vdd, band, control, stop):
    inj = run == "inj"
    free = run.startswith("free")
    probes = FREE_PROBES if free else PROBES
    lines = [f"* risinj lock bench, {run}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in UPPER]
    lines += [
        "vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd 0.2",
        "csup vdd 0 200p",
        f"vref ref_src 0 pulse(0 {{vdd}} {REF_DELAY.get(run, 0.0):.4g} 50p 50p {REF_PERIOD / 2 - 50e-12:.4g} {REF_PERIOD:.4g})",
        "rref ref_src ref 50",
    ]
    controls = [
        level("en", 1, vdd),
        level("band0", band & 1, vdd), level("band1", band >> 1 & 1, vdd), level("band2", band >> 2 & 1, vdd),
        level("lf_preset", 0, vdd),
        level("pump_en", 0, vdd) if free else level("pump_en", 0, vdd, RELEASE + (HOLD if inj else 0.0), 1),
        level("mode_trk", 1 if inj else 0, vdd),
        level("inj_en", 0, vdd, RELEASE, 1) if inj else level("inj_en", 0, vdd),
        level("gm_sel0", 1, vdd), level("gm_sel1", 0, vdd),
    ]
    lines += controls
    lines += [
        "cout_p out_p 0 150f", "cout_n out_n 0 150f", "cclk clk_ctrl 0 50f",
        "cvthi vt_hi 0 5f", "cvtlo vt_lo 0 5f", "ctrkhi trk_hi 0 5f", "ctrklo trk_lo 0 5f",
        "clock lock_smp 0 5f", "cpol pol 0 5f",
        "xdut vdd 0 ref out_p out_n clk_ctrl en band0 band1 band2 lf_preset pump_en mode_trk",
        "+ inj_en gm_sel0 gm_sel1 vt_hi vt_lo trk_hi trk_lo lock_smp pol risinj",
        "* preset control, and a small start-up kick because the coil shorts a large one at DC",
        f".ic v(xdut.vtune_p)={vdd / 2 + control / 2:.4f} v(xdut.vtune_n)={vdd / 2 - control / 2:.4f}",
        f".ic v(xdut.xlpf.za)={vdd / 2 + control / 2:.4f} v(xdut.xlpf.zb)={vdd / 2 - control / 2:.4f}",
        ".ic v(xdut.tank_p)=0.62 v(xdut.tank_n)=0.58",
        ".option method=trap klu",
        f".save {' '.join(probes)}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start(run, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "lock.sp").write_text(text)
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "lock.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def measure(run, folder, vdd, traces):
    data = read_wrdata(folder / "wave.txt")
    time = data["time"]
    if time[-1] < STOP[run] * 0.999:
        raise WaveError(f"{run}: the run stopped at {time[-1]:.4g} s")
    after = time > RELEASE
    ref = crossings(time, data["v(ref)"], vdd / 2)
    ref = ref[ref > RELEASE]
    out = crossings(time, data["v(out_p)"] - data["v(out_n)"], 0.0)
    tank = crossings(time, data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"], 0.0)
    result = judge(ref, out)
    at_tank = judge(ref, tank)
    control = (data["v(xdut.vtune_p)"] - data["v(xdut.vtune_n)"])[after]
    _, _, raw = cycles(ref, tank)
    period = REF_PERIOD / 16
    offsets = deviation(raw, at_tank.error_s, period)
    traces[run] = (time[after], control, ref[:-1], offsets + at_tank.error_s)
    figures = {
        "locked": int(result.locked),
        "settle_ns": result.settle_s * 1e9,
        "error_ps": at_tank.error_s * 1e12,
        "spread_ps": result.spread_s * 1e12,
        "drift_ps": result.drift_s * 1e12,
        "count_ok": int(result.counts_ok),
        "vtune_start_mv": control[0] * 1e3,
        "vtune_end_mv": control[-1] * 1e3,
    }
    if run == "acq":
        feedback = crossings(time, data["v(xdut.fb_i)"], vdd / 2)
        refc = crossings(time, data["v(xdut.refc)"], vdd / 2)
        first = feedback[feedback > RELEASE][0]
        nearest = refc[np.argmin(np.abs(refc - first))]
        figures["start_error_ns"] = (first - nearest) * 1e9
    else:
        figures["start_error_ps"] = offsets[0] * 1e12
    return figures


def plot(traces, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for run, (time, control, edges, error) in traces.items():
        label = {"acq": "acquisition", "inj": "injection with tracking"}[run]
        axes[0].plot(time * 1e9, control * 1e3, label=label, linewidth=0.8)
        axes[1].plot(edges * 1e9, error * 1e12, ".", markersize=2, label=label)
    axes[0].set_ylabel("vtune_p - vtune_n (mV)")
    axes[1].set_ylabel("tank crossing - ref edge (ps)")
    axes[1].set_xlabel("time (ns)")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"lock bench, whole transistor deck, {corner} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def run_all(jobs, folder):
    """Run the decks side by side, one ngspice thread each; CPU seconds of each, or None on a failure."""
    processes = {name: start(name, folder / name, text) for name, text in jobs.items()}
    cpu = {}
    for name, process in processes.items():
        code, seconds = finish(process)
        log = (folder / name / "ngspice.log").read_text(errors="replace")
        if code != 0 or "simulation(s) aborted" in log or "Timestep too small" in log:
            print(f"{name}: ngspice failed (exit {code}), see {folder / name / 'ngspice.log'}")
            cpu[name] = None
        else:
            cpu[name] = seconds
    return cpu


def free_running(folder, vdd):
    data = read_wrdata(folder / "wave.txt")
    tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    return frequency(data["time"], tank, 0.0, skip=FREE_STOP / 2)


def reference_delay(folder, vdd):
    """Delay of the reference source that puts the PFD error at PFD_ERROR when the pump starts.

    The divider runs free until then, so its phase is read from the free-running run at zero
    control, and the receiver's delay from the same run.
    """
    data = read_wrdata(folder / "wave.txt")
    time = data["time"]
    pad = crossings(time, data["v(ref)"], vdd / 2)
    refc = crossings(time, data["v(xdut.refc)"], vdd / 2)
    feedback = crossings(time, data["v(xdut.fb_i)"], vdd / 2)
    receiver = np.median(refc[-4:] - pad[-4:])
    if not 0 < receiver < REF_PERIOD / 2:
        raise WaveError(f"reference receiver delay of {receiver * 1e12:.0f} ps")
    period = np.median(np.diff(feedback[-4:]))
    ahead = feedback[-1] + period * np.ceil((RELEASE - feedback[-1]) / period)
    return float(np.mod(ahead - PFD_ERROR - receiver, REF_PERIOD))


def main():
    parser = argparse.ArgumentParser(description="signoff runs it with no arguments; the options serve design work")
    parser.add_argument("--runs", default=",".join(STOP), help="comma-separated runs (acq, inj)")
    parser.add_argument("--stop-ns", type=float, help="shorter runs while designing")
    options = parser.parse_args()
    runs = options.runs.split(",")
    if options.stop_ns:
        for run in runs:
            STOP[run] = options.stop_ns * 1e-9

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = PRESET_BAND[corner]
    figures = {}

    # free-running frequency of the whole deck at three held controls
    jobs = {f"free{index}": deck(f"free{index}", header, netlist, vdd, band, control, FREE_STOP)
            for index, control in enumerate(FREE_CONTROLS)}
    cpu = run_all(jobs, folder)
    if None in cpu.values():
        return 1
    try:
        points = [(control, free_running(folder / f"free{index}", vdd)) for index, control in enumerate(FREE_CONTROLS)]
        control = {run: control_for(points, TARGET + DETUNE[run]) for run in runs}
        REF_DELAY["acq"] = reference_delay(folder / "free1", vdd)
    except (WaveError, TuningError) as error:
        print(f"free-running: {error}")
        return 1
    figures["free_ghz"] = points[1][1] / 1e9
    figures["kvco_mhz_per_v"] = (points[2][1] - points[0][1]) / (points[2][0] - points[0][0]) / 1e6

    # the two whole-deck runs
    jobs = {run: deck(run, header, netlist, vdd, band, control[run], STOP[run]) for run in runs}
    cpu = run_all(jobs, folder)
    failed = None in cpu.values()
    traces = {}
    for run in runs:
        if cpu[run] is None:
            continue
        figures[f"{run}_cpu_s_per_ns"] = cpu[run] / (STOP[run] * 1e9)
        figures[f"{run}_control_mv"] = control[run] * 1e3
        try:
            for name, value in measure(run, folder / run, vdd, traces).items():
                figures[f"{run}_{name}"] = value
            if run == "inj":
                for end in ("start", "end"):
                    held = figures[f"inj_vtune_{end}_mv"] / 1e3
                    figures[f"inj_detune_{end}_mhz"] = (frequency_at(points, held) - TARGET) / 1e6
        except (WaveError, LockError, TuningError, IndexError) as error:
            print(f"{run}: {error}")
            failed = True

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if traces:
        plot(traces, folder / "lock.png", corner)
    if failed:
        return 1

    # tracking must shrink the detuning it started from, or its sign is wrong
    if "inj" in runs:
        figures["inj_locked"] = int(figures["inj_locked"] and
                                    abs(figures["inj_detune_end_mhz"]) < abs(figures["inj_detune_start_mhz"]))
        print(f"inj_tracked = {figures['inj_locked']}")
    print(f"locked = {int(all(figures[f'{run}_locked'] for run in runs))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
