#!/usr/bin/env python3
"""Model bench: the loop model's parameters from block runs at the corner, then the model's figures."""

import argparse
import os
import re
import subprocess
import sys
import time
import warnings

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import det  # noqa: E402
import inj  # noqa: E402
import pump  # noqa: E402
from risinj.detector import DetectorError, analyse, pulse_centres, read_sweep, tank_level  # noqa: E402
from risinj.injection import InjectionError, between_rates, cycle_errors  # noqa: E402
from risinj.loop import (F_TARGET, REF_PERIOD, STEP_CYCLES, Loop, LoopParams, ParamError,  # noqa: E402
                         Pins, Trace, crossover, pll_open_loop, tracking_gain, tracking_open_loop)
from risinj.loopfit import (FitError, between_strobes, correction_fit, fill_table, filter_fit,  # noqa: E402
                            settle_time, worst_in_band)
from risinj.netlist import netlist_text, write_spiceinit  # noqa: E402
from risinj.pump import PumpError, cycle_average, transconductance  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402

PARALLEL = 2
BANDS = list(range(8))
CONTROLS = [-0.84, -0.55, -0.26, 0.0, 0.26, 0.55, 0.84]
INNER = [-0.26, 0.0, 0.26]
TEMPERATURES = [-40.0, 27.0, 125.0]
FIRST_BAND = 4

# free-running runs of the oscillator with its loop loads, read after the varactor bias has mostly
# settled; each holds one strobe, whose step is fitted out
FREE_STOP = 7e-9
FREE_FROM = 2.5e-9

# injection run: the first pulse aimed 38 ps early on the tank, then reference steps 65 ps later and
# 35 ps earlier. The first pulse lands 12 to 25 ps earlier than aimed, and a start can pass the lock
# state's edge (at ff_cold the first pulses sit on it), which the correction fit allows for.
CURVE_SEGMENTS = ((38e-12, 10), (-65e-12, 10), (35e-12, 6))
CURVE_PROBES = ["v(tank_p)", "v(tank_n)", "v(inj_g)"]
# the free-running run before the curve is read only up to its first strobe, some 0.55 ns after
# REF_START at tt, so it ends 1.5 ns after REF_START
CURVE_FREE_STOP = inj.REF_START + 1.5e-9

# pump runs. The PFD current is averaged over two cycles after one, against six after two in the
# pump bench: at zero control it reads 0.3 to 0.5% lower, and only the PLL's bandwidth takes it.
PUMP_LAG = pump.LAG
TRACK_INPUT = pump.TRACK_INPUT
PFD_CYCLES = (1, 2)

# The detector deck and the curve runs converge on currents of 1 nA and voltages of 0.1 mV, as the
# injection bench's decks do, which takes 7 to 12% of their Newton iterations off. The free-running
# runs and the kick run keep the defaults: under these bounds the strobe delay moved by 28 fs at
# ff_cold and the tail step's frequency change by 3% at tt (design note on the model bench's CPU time).
SOLVER = inj.SOLVER

# filter
AC_POINTS = (1e4, 1e8, 2)

# model runs
RAMP_MS = 10.0
RAMP_SETTLE_CYCLES = 12500
HOLD_CYCLES = 64 * STEP_CYCLES
HANDOVER_CYCLES = 7500
HANDOVER_TOLERANCE = 1e-12
HANDOVER_STARTS = (-61e-12, -45e-12, -25e-12, 0.0, 25e-12, 45e-12, 61e-12)
TRACK_BAND = (140e3, 260e3)


class BenchError(Exception):
    pass


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def patch(text, old, new):
    if old not in text:
        raise BenchError(f"deck line {old!r} not found")
    return text.replace(old, new)


class Runner:
    """ngspice decks, each in its own folder, at most PARALLEL at once."""

    def __init__(self, folder):
        self.folder = folder

    def run(self, jobs):
        pending = list(jobs)
        running = []
        logs = {}
        while pending or running:
            while pending and len(running) < PARALLEL:
                name, text = pending.pop(0)
                where = os.path.join(self.folder, name)
                os.makedirs(where, exist_ok=True)
                for stale in os.listdir(where):
                    if stale.endswith(".txt"):
                        os.remove(os.path.join(where, stale))
                write_spiceinit(where)
                with open(os.path.join(where, "deck.sp"), "w") as handle:
                    handle.write(text)
                log = open(os.path.join(where, "ngspice.log"), "w")
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=where, stdout=log,
                                           stderr=subprocess.STDOUT)
                running.append((name, process, log))
            pid, status = os.waitpid(-1, 0)
            for entry in running:
                if entry[1].pid != pid:
                    continue
                running.remove(entry)
                entry[2].close()
                name = entry[0]
                text = open(os.path.join(self.folder, name, "ngspice.log")).read()
                code = os.waitstatus_to_exitcode(status)
                if code != 0:
                    raise BenchError(f"{name}: ngspice exited {code}")
                logs[name] = text
                break
        return logs

    def wave(self, name, file="wave.txt"):
        return read_wrdata(os.path.join(self.folder, name, file))


def hard_error(log):
    return re.search(r"^\s*Error\b|no such vector|timestep too small|simulation\(s\) aborted", log, re.M | re.I)


def with_solver(text):
    """The deck with SOLVER added to its integration method's line."""
    found = re.search(r"^\.option method=trap( klu)?$", text, re.M)
    if not found:
        raise BenchError("the deck sets no integration method")
    return text[:found.end()] + f" {SOLVER}" + text[found.end():]


# free-running oscillator

def free_deck(env, band, control, temperature, way=0):
    text = det.osc_deck(env["header"], env["netlist"], env["text"], band, way)
    header_line = f'.include "{env["header"]}"'
    text = patch(text, header_line, f"{header_line}\n.temp {temperature:g}")
    text = patch(text, "rtp vcm vtune_p 2k", f"vcp cp_src vcm {control / 2:.5f}\nrtp cp_src vtune_p 2k")
    text = patch(text, "rtn vcm vtune_n 2k", f"vcn cn_src vcm {-control / 2:.5f}\nrtn cn_src vtune_n 2k")
    text = patch(text, f"tran {det.STEP:g} {det.OSC_STOP:g} 0 {det.STEP:g}",
                 f"tran {det.STEP:g} {FREE_STOP:g} 0 {det.STEP:g}")
    text = patch(text, "wrdata tank.txt v(tank_p) v(tank_n)", "wrdata wave.txt v(tank_p) v(tank_n) v(trk)")
    return text


def free_name(band, control, temperature):
    return f"free_b{band}_v{control:+.2f}_t{temperature:+.0f}"


def shared_free_deck(env, keys, way=0):
    """One deck that runs every key in turn, each from a fresh load of the circuit.

    ngspice reloads the circuit at each reset, which costs about half a start of ngspice. A second
    transient without the reset starts from a wrong operating point, so the reset stays. The band
    is a parameter, while the control is altered after the reset, because a parameter's value can
    differ from the same number written in the source in the last bit.
    """
    band, control, temperature = keys[0]
    text = free_deck(env, band, control, temperature, way)
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        text = patch(text, f"vb{bit} b{bit}src vss {level}", f"vb{bit} b{bit}src vss {{vdd*bit{bit}}}")
    header_line = f'.include "{env["header"]}"'
    text = patch(text, header_line,
                 header_line + "\n.param " + " ".join(f"bit{bit}={band >> bit & 1}" for bit in range(3)))

    runs = []
    for index, (band, control, temperature) in enumerate(keys):
        if index:
            runs += [f"alterparam bit{bit}={band >> bit & 1}" for bit in range(3)]
            runs += ["reset", f"alter vcp dc={control / 2:.5f}", f"alter vcn dc={-control / 2:.5f}"]
        runs += [f"option temp={temperature:g}",
                 f"tran {det.STEP:g} {FREE_STOP:g} 0 {det.STEP:g}",
                 f"wrdata {free_name(band, control, temperature)}.txt v(tank_p) v(tank_n) v(trk)",
                 "destroy all"]
    return patch(text, f"tran {det.STEP:g} {FREE_STOP:g} 0 {det.STEP:g}\n"
                 "wrdata wave.txt v(tank_p) v(tank_n) v(trk)", "\n".join(runs))


def free_runs(runner, env, keys):
    """Frequency between strobes and the strobe's step for each (band, control, temperature).

    The keys share PARALLEL decks. A deck in which an operating point failed is run again key by key,
    each with its own ways of finding the operating point.
    """
    groups = [list(keys[start::PARALLEL]) for start in range(PARALLEL) if keys[start::PARALLEL]]
    names = [f"free_{index}" for index in range(len(groups))]
    logs = runner.run([(name, shared_free_deck(env, group)) for name, group in zip(names, groups)])
    results, again = {}, []
    for name, group in zip(names, groups):
        if re.search(det.START_FAILED, logs[name]):
            again += group
            continue
        if hard_error(logs[name]):
            raise BenchError(f"{name}: ngspice reported an error")
        for key in group:
            wave = runner.wave(name, f"{free_name(*key)}.txt")
            if wave["time"][-1] < FREE_STOP - det.STEP:
                raise BenchError(f"{free_name(*key)} ends at {wave['time'][-1] * 1e9:.3f} ns")
            results[key] = free_figures(wave, env["vdd"], key)
    if again:
        results.update(free_runs_alone(runner, env, again))
    # in the order of keys, so the mean strobe step sums as before
    return {key: results[key] for key in keys}


def free_runs_alone(runner, env, keys):
    results = {}
    ways = {key: 0 for key in keys}
    todo = list(keys)
    while todo:
        jobs = [(free_name(*key), free_deck(env, *key, ways[key])) for key in todo]
        logs = runner.run(jobs)
        again = []
        for key in todo:
            log = logs[free_name(*key)]
            # the next way of finding the operating point, as in the det bench
            if re.search(det.START_FAILED, log) and ways[key] + 1 < len(det.OSC_STARTS):
                ways[key] += 1
                again.append(key)
                continue
            if hard_error(log):
                raise BenchError(f"{free_name(*key)}: ngspice reported an error")
            results[key] = free_figures(runner.wave(free_name(*key)), env["vdd"], key)
        todo = again
    return results


def free_figures(wave, vdd, key):
    keep = wave["time"] >= FREE_FROM
    time_axis = wave["time"][keep]
    diff = wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep]
    if np.ptp(diff) < 0.2:
        raise BenchError(f"band {key[0]} at {key[1]:+g} V and {key[2]:g} C does not oscillate")
    rises = crossings(time_axis, diff, 0.0)
    strobes = crossings(wave["time"], wave["v(trk)"], vdd / 2, rising=False)
    frequency, steps, phases = between_strobes(rises, strobes, F_TARGET)
    level = tank_level({"time": wave["time"], "v(tank_p)": wave["v(tank_p)"], "v(tank_n)": wave["v(tank_n)"]},
                       FREE_FROM)
    return {"freq": frequency, "steps": list(steps), "phases": list(phases), "swing": level["swing"],
            "common": level["common"]}


def tuning(runner, env, centre):
    """Every band at zero control at the corner's temperature, then the band nearest 4 GHz."""
    keys = [(band, 0.0, centre) for band in BANDS]
    results = free_runs(runner, env, keys)
    home = min(BANDS, key=lambda band: (abs(results[(band, 0.0, centre)]["freq"] - F_TARGET), band))
    keys = [(home, control, centre) for control in CONTROLS if control != 0.0]
    keys += [(home, control, temperature) for temperature in TEMPERATURES if temperature != centre
             for control in INNER]
    results.update(free_runs(runner, env, keys))
    return home, results


# detector and pump

# The pump's DC sweep runs from zero held voltage out to either side, each point starting from its
# neighbour, over the held voltages that the three phase points reach. A sweep from one end, as in
# the detector bench, sent its first point onto ngspice's transient operating point when the
# tracking mirror was drawn wrong, which takes many minutes. The third phase point holds about
# -0.12 V at ss_hot, so the sweep reaches 0.16 V.
DET_SWEEP = 0.16
# the detector deck keeps four cycles a phase point with the first hold left out: the det bench's
# three, read from the first hold, give a slope 8% lower, which moves the tracking bandwidth
DET_CYCLES = 4
DET_SKIP = 1


def detector(runner, env, swing, common):
    step = DET_SWEEP / det.SWEEP_STEPS
    for klu in (True, False):
        text = with_solver(det.deck(env["header"], env["netlist"], env["text"], swing, common, klu, DET_CYCLES))
        text = patch(text, f"dc vdf {-det.SWEEP:g} {det.SWEEP:g} {det.SWEEP / det.SWEEP_STEPS:g}\n"
                     "wrdata sweep.txt v(dsrc) i(vmp) i(vmn)",
                     f"dc vdf 0 {DET_SWEEP:g} {step:g}\nwrdata sweep_up.txt v(dsrc) i(vmp) i(vmn)\n"
                     f"dc vdf 0 {-DET_SWEEP:g} {-step:g}\nwrdata sweep_down.txt v(dsrc) i(vmp) i(vmn)")
        log = runner.run([("det", text)])["det"]
        # as in the det bench, an operating point that KLU fails is solved on Sparse 1.3
        if not re.search(det.START_FAILED, log):
            break
    if hard_error(log):
        raise BenchError("det: ngspice reported an error")
    values = det.parse_log(log)
    wave = runner.wave("det", "points.txt")
    edges = det.boundaries(DET_CYCLES)
    points = []
    for begin, end in zip(edges[1:-1], edges[2:]):
        keep = (wave["time"] >= begin) & (wave["time"] <= end + det.TAIL)
        points.append({key: column[keep] for key, column in wave.items()})
    tank_times = [values["centre"] + phase * 1e-12 for phase in det.PHASES]
    up = read_sweep(os.path.join(runner.folder, "det", "sweep_up.txt"))
    down = read_sweep(os.path.join(runner.folder, "det", "sweep_down.txt"))
    sweep = {key: np.concatenate([down[key][:0:-1], up[key]]) for key in ("v(dsrc)", "i(vmp)", "i(vmn)")}
    current = -(sweep["i(vmp)"] - sweep["i(vmn)"]) / 2
    figures = analyse(points, tank_times, REF_PERIOD, det.F_TANK, (sweep["v(dsrc)"], current),
                      -(values["leak_p"] - values["leak_n"]) / 2, env["vdd"], DET_SKIP)
    figures["held_cm"] = values["held_cm"]
    return figures


def pump_runs(runner, env, held_common):
    """PFD current at the bench's lag, both signs, and the tracking transconductance at every gm_sel."""
    table = [("pfd_plus", 0.0, PUMP_LAG, 0, 0.0, PFD_CYCLES),
             ("pfd_minus", 0.0, -PUMP_LAG, 0, 0.0, PFD_CYCLES)]
    codes = {"pfd_plus": 1, "pfd_minus": 1}
    for code in range(4):
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"trk_{label}_{code}"
            table.append((name, 0.0, 0.0, 1, sign * TRACK_INPUT, pump.TRACK_CYCLES))
            codes[name] = code
    text = pump.deck(env["header"], env["netlist"], env["text"], table)
    text = patch(text, "vgm_sel0 gm_sel0_src 0 {1*vdd}", "vgm_sel0 gm_sel0_src 0 {sel0*vdd}")
    text = patch(text, "vgm_sel1 gm_sel1_src 0 {0*vdd}", "vgm_sel1 gm_sel1_src 0 {sel1*vdd}")
    text = patch(text, ".param vd=0 lag=0 trk=0 vsd=0", ".param vd=0 lag=0 trk=0 vsd=0 sel0=1 sel1=0")
    text = patch(text, "{0.6+vsd/2}", f"{{{held_common:.4f}+vsd/2}}")
    text = patch(text, "{0.6-vsd/2}", f"{{{held_common:.4f}-vsd/2}}")
    for line in ("vfl fla flb {vd}", "vmode_trk mode_trk_src 0 {trk*vdd}", "rvsp vsp_src vs_p", "rvsn vsn_src vs_n",
                 f"vfb fb_src 0 pulse(0 {{vdd}} {{{pump.START:g}+lag}} "):
        if line not in text:
            raise BenchError(f"deck line {line!r} not found")
    if text.count("\nreset\n") != len(table):
        raise BenchError(f"the pump deck has {text.count(chr(10) + 'reset' + chr(10))} runs for {len(table)} rows")

    # The runs follow one another by alter, without the pump deck's reset, which reloads the
    # circuit at about a second a run. Each run's operating point still comes out as from a fresh
    # load, to within 1e-7 of the pump currents at tt. The tracking current is read at the operating
    # point, with both clocks low, which gave the transconductances of the cycle averages to 0.15%.
    vdd, held = env["vdd"], float(f"{held_common:.4f}")
    runs = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save i(vfl)"]
    for name, control, lag, trk, vsd, (settle, count) in table:
        code = codes[name]
        runs += [f"alter vfl dc={control:g}",
                 f"alter @vfb[pulse] = [ 0 {vdd:g} {pump.START + lag:g} 50p 50p {pump.PERIOD / 2 - 50e-12:g} "
                 f"{pump.PERIOD:g} ]",
                 f"alter vmode_trk dc={trk * vdd:g}",
                 f"alter vgm_sel0 dc={(code & 1) * vdd:g}",
                 f"alter vgm_sel1 dc={(code >> 1) * vdd:g}",
                 f"alter vvsp dc={held + vsd / 2:.6g}",
                 f"alter vvsn dc={held - vsd / 2:.6g}"]
        if trk:
            runs += ["op", f"print i(vfl) > {name}.txt"]
        else:
            runs += [f"tran 5p {pump.START + (settle + count) * pump.PERIOD:g} 0 20p", f"wrdata {name}.txt i(vfl)"]
        runs.append("destroy all")
    lines = text[:text.index(".control\n") + len(".control\n")].split("\n")[:-1]
    lines += runs + ["quit", ".endc", ".end", ""]
    log = runner.run([("pump", "\n".join(lines))])["pump"]
    if hard_error(log):
        raise BenchError("pump: ngspice reported an error")

    currents = {}
    for name, _, _, trk, _, (settle, count) in table:
        if trk:
            currents[name] = printed_current(os.path.join(runner.folder, "pump", f"{name}.txt"))
            continue
        wave = runner.wave("pump", f"{name}.txt")
        currents[name] = cycle_average(wave["time"], wave["i(vfl)"], pump.PERIOD, count,
                                       pump.START + (settle + count) * pump.PERIOD)
    pfd = abs(currents["pfd_plus"] - currents["pfd_minus"]) / 2 * REF_PERIOD / PUMP_LAG
    gm = [abs(transconductance([TRACK_INPUT, -TRACK_INPUT],
                               [currents[f"trk_plus_{code}"], currents[f"trk_minus_{code}"]])) for code in range(4)]
    return pfd, gm


def printed_current(path):
    try:
        found = re.findall(r"^i\(vfl\)\s*=\s*(\S+)\s*$", open(path).read(), re.M)
        if len(found) != 1:
            raise ValueError("no single current")
        return float(found[0])
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


# filter and vcm

def filter_deck(env):
    low, high, per_decade = AC_POINTS
    lines = ["* model bench: loop filter impedance and vcm",
             f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"']
    if not det.defines(env["text"], "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{det.STDCELLS}"')
    lines += ["vsup vdd 0 {vdd}",
              "vgnd vss 0 0",
              "ven ensrc vss {vdd}", "ren ensrc en 1k",
              "vpre presrc vss 0", "rpre presrc lf_preset 1k",
              "xbias en vbn vbp vcm vdd vss bias",
              "xlpf vtune_p vtune_n vcm lf_preset vdd vss lpf",
              "* the pump's common-mode feedback stand-in, far above the filter's impedance",
              "rcp vtune_p vcm 1g", "rcn vtune_n vcm 1g",
              "iac vtune_n vtune_p dc 0 ac 1",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "echo \"vcm = $&v(vcm)\"",
              f"ac dec {per_decade} {low:g} {high:g}",
              "let zr = real(v(vtune_p) - v(vtune_n))",
              "let zi = imag(v(vtune_p) - v(vtune_n))",
              "wrdata z.txt zr zi",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def loop_filter(runner, env):
    log = runner.run([("filter", filter_deck(env))])["filter"]
    if hard_error(log):
        raise BenchError("filter: ngspice reported an error")
    found = re.findall(r"^vcm = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError("filter: vcm is not in the log once")
    try:
        vcm = float(found[0])
        with open(os.path.join(runner.folder, "filter", "z.txt")) as handle:
            names = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                body = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise BenchError(f"filter: {error}") from None
    if names != ["frequency", "zr", "zi"] or body.shape[1] != 3:
        raise BenchError(f"filter: columns {names}")
    resistance, c1, c2 = filter_fit(body[:, 0], body[:, 1] + 1j * body[:, 2])
    return resistance, c1, c2, vcm


# correction curve on the real tank

def curve_deck(env, band, control, edges, inject, stop, probes):
    """The injection bench's deck, with the control centred on vcm as the pump centres it."""
    text = inj.deck("curve", env, band, control, edges, inject, stop, probes, options=SOLVER)
    vdd = env["vdd"]
    text = patch(text, f"vtp vtpsrc vss {vdd / 2 + control / 2:.5f}", f"vtp vtpsrc vcm {control / 2:.5f}")
    return patch(text, f"vtn vtnsrc vss {vdd / 2 - control / 2:.5f}", f"vtn vtnsrc vcm {-control / 2:.5f}")


def curve(runner, env, band, control):
    """Errors before each pulse and the drift between pulses, from one injection run."""
    free_edges = [inj.REF_START + k * REF_PERIOD for k in range(2)]
    free = curve_deck(env, band, control, free_edges, False, CURVE_FREE_STOP, inj.FREE_PROBES)
    runner.run([("curve_free", free)])
    wave = runner.wave("curve_free")
    strobes = crossings(wave["time"], wave["v(trk)"], env["vdd"] / 2, rising=False)
    if not len(strobes):
        raise BenchError("no strobe in the free-running run before the curve")
    lock_shift = inj.tank_phase(wave, strobes[0])

    edges, shift = [], lock_shift
    for start, cycles in CURVE_SEGMENTS:
        shift -= start
        edges += [inj.REF_START + shift + (len(edges) + k) * REF_PERIOD for k in range(cycles)]
    stop = edges[-1] + inj.PULSE_TAIL
    runner.run([("curve", curve_deck(env, band, control, edges, True, stop, CURVE_PROBES))])
    wave = runner.wave("curve")
    centres = pulse_centres(wave["time"], wave["v(inj_g)"], env["vdd"] / 2)
    if len(centres) != len(edges):
        raise BenchError(f"{len(centres)} pulses in the curve run, {len(edges)} reference edges")
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    half = 0.5 / F_TARGET
    errors = cycle_errors(wave["time"], tank, centres, half)
    rates = between_rates(wave["time"], tank, centres, half)[:-1]
    if not np.all(np.isfinite(rates)):
        raise BenchError("no tank crossings between two pulses of the curve run")

    # a reference step moves the next pulse and not the tank, so it comes off the error's gain
    spacing = np.diff(centres)
    drifts = rates * spacing - (spacing - REF_PERIOD)
    return errors, drifts, rates


def blocks(runner, env, swing, common):
    """Detector, pump and filter at the corner, the detector's tank at the given swing and common mode.

    The transconductance at gm_sel 1 is the detector bench's pump current per held volt at the held
    common mode, and the pump runs give the ratios of the other codes to it.
    """
    detected = detector(runner, env, swing, common)
    gm_detector = abs(detected["gain_na_per_ps"] / detected["slope_mv_per_ps"]) * 1e-6
    pfd, gm_pump = pump_runs(runner, env, detected["held_cm"])
    gm = [value * gm_detector / gm_pump[1] for value in gm_pump]
    resistance, c1, c2, vcm = loop_filter(runner, env)
    figures = {"det_slope_mv_per_ps": detected["slope_mv_per_ps"], "det_offset_ps": detected["offset_ps"],
               "held_cm": detected["held_cm"], "pfd_ua": pfd * 1e6, "gm_det_ns": gm_detector * 1e9}
    for code in range(4):
        figures[f"gm_ns_{code}"] = gm[code] * 1e9
        figures[f"gm_pump_ns_{code}"] = gm_pump[code] * 1e9
    figures.update({"filter_r_kohm": resistance / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12,
                    "vcm": vcm})
    return {"slope": detected["slope_mv_per_ps"] * 1e-3 / 1e-12, "offset": detected["offset_ps"] * 1e-12,
            "gm": gm, "pfd": pfd, "filter_r": resistance, "filter_c1": c1, "filter_c2": c2, "vcm": vcm,
            "figures": figures}


# the model

def balance_control(loop, band, frequency):
    """Control at which the band's frequency between strobes equals frequency."""
    low, high = -1.0, 1.0
    f_low = loop.frequency_at(low, band)
    if (f_low - frequency) * (loop.frequency_at(high, band) - frequency) > 0:
        raise BenchError(f"band {band} does not reach {frequency / 1e9:.5f} GHz within +-1 V")
    for _ in range(60):
        middle = (low + high) / 2
        if (loop.frequency_at(middle, band) - frequency) * (f_low - frequency) > 0:
            low, f_low = middle, loop.frequency_at(middle, band)
        else:
            high = middle
    return (low + high) / 2


def lag_frequency(lag):
    """Frequency between strobes at which a lag a cycle (s) keeps the tank on 4 GHz."""
    return F_TARGET * (1 + lag / REF_PERIOD)


def resting_lag(params):
    """Lag a cycle that the frequency must make up in track, where the held voltage rests at zero
    and the tank's error before the pulse sits on the detector's offset."""
    error = params.detector_offset
    correction = error - float(np.interp(error, params.curve_before, params.curve_after))
    return params.strobe_delay + params.switch_pull - correction


def small_signal(params, band, temperature):
    loop = Loop(params, temperature)
    resting = balance_control(loop, band, lag_frequency(resting_lag(params)))
    points = {"balance": resting, "limit_low": -2 * params.track_limit, "limit_high": 2 * params.track_limit}
    figures = {"balance_v": resting}
    bandwidths, margins = [], []
    for name, control in points.items():
        kvco = loop.kvco(control, band)
        bandwidth, margin = crossover(lambda f: tracking_open_loop(params, kvco, f))
        figures[f"track_bw_khz_{name}"] = bandwidth / 1e3
        figures[f"track_pm_deg_{name}"] = margin
        figures[f"kvco_mhz_per_v_{name}"] = kvco / 1e6
        bandwidths.append(bandwidth)
        margins.append(margin)
    figures["track_bw_khz"] = worst_in_band(bandwidths, *TRACK_BAND) / 1e3
    figures["track_pm_deg"] = min(margins)

    pll_control = balance_control(loop, band, lag_frequency(params.strobe_delay))
    kvco = loop.kvco(pll_control, band)
    bandwidth, margin = crossover(lambda f: pll_open_loop(params, kvco, f))
    figures.update({"pll_bw_mhz": bandwidth / 1e6, "pll_pm_deg": margin, "pll_control_v": pll_control,
                    "kvco_mhz_per_v": kvco / 1e6, "g_ua_per_mhz": tracking_gain(params) * 1e12,
                    "a_mv": params.amplitude * 1e3, "beta": params.beta})
    return figures


class RampLoop(Loop):
    """Loop that keeps the tuning fit of every temperature it has met. The ramp comes back down
    through the temperatures it went up through, so half of its fits are repeats."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._fits = {}

    def _tuning(self, band):
        key = (self.temperature, band)
        if key not in self._fits:
            coefficients = super()._tuning(band)
            self._fits[key] = (coefficients, self._sense)
        self._coefficients, self._sense = self._fits[key]
        self._tuning_key = key
        return self._coefficients


def ramp(params, band, edge, milliseconds=RAMP_MS):
    """Slips and trk flags over -40 to 125 C in 10 ms and back, the band fixed, the loop started in
    track with the control at a search-window edge at -40 C."""
    loop = RampLoop(params, TEMPERATURES[0])
    # the band is taken as accepted with the control at the edge: the detuning puts the rest there
    loop.detuning_hz = lag_frequency(resting_lag(params)) - loop.frequency_at(edge, band)
    loop.place(edge, params.detector_offset)
    loop.track(RAMP_SETTLE_CYCLES, band)
    slips = loop.slips
    cycles = int(round(milliseconds * 1e-3 / REF_PERIOD))
    span = TEMPERATURES[-1] - TEMPERATURES[0]

    def temperature(index):
        return TEMPERATURES[0] + span * (1 - abs(1 - index / cycles))

    flagged = loop.track(2 * cycles, band, temperature=temperature)
    return loop.slips - slips, flagged, loop.control


def handover(params, band, temperature, start):
    """Settling time and shortest output phase of a handover from PLL lock with the tank start
    (s) from its lock point at the first pulse."""
    loop = Loop(params, temperature)
    control = balance_control(loop, band, lag_frequency(params.strobe_delay))
    loop.place(control, start)
    loop.trace = Trace()
    hold = Pins(band=band, pump_en=0, inj_en=1, mode_trk=0)
    track = Pins(band=band, pump_en=1, inj_en=1, mode_trk=1)
    loop.run(hold, HOLD_CYCLES)
    loop.run(track, HANDOVER_CYCLES)
    errors = np.unwrap(np.array(loop.trace.error), period=2 * 62.5e-12)
    times = np.arange(len(errors)) * REF_PERIOD
    settle = settle_time(times, errors, HANDOVER_TOLERANCE)
    shortest = min(loop.trace.shortest)
    return settle, shortest, loop.slips


def model_figures(params, band, temperature):
    figures = small_signal(params, band, temperature)
    slips, flags = 0, 0
    edge = 2 * params.search_window
    for name, edge in (("low", -edge), ("high", edge)):
        ramp_slips, ramp_flags, control = ramp(params, band, edge)
        figures[f"ramp_slips_{name}"] = ramp_slips
        figures[f"ramp_trk_cycles_{name}"] = ramp_flags
        figures[f"ramp_end_v_{name}"] = control
        slips += ramp_slips + (1 if ramp_flags else 0)
        flags += ramp_flags
    figures["ramp_slips"] = slips
    settles, shortest = [], []
    for start in HANDOVER_STARTS:
        settle, short, _ = handover(params, band, temperature, start)
        settles.append(settle)
        shortest.append(short)
    figures["handover_settle_us"] = max(settles) * 1e6
    figures["handover_min_pulse_pct"] = 100 * min(shortest) / (0.5 / F_TARGET)
    return figures


def cpu_seconds():
    """CPU of this process and of every child it has waited for, ngspice runs included."""
    times = os.times()
    return times[0] + times[1] + times[2] + times[3]


def git_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "model", "cells", "spice"],
                                 cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "no commit"
    commit = result.stdout.strip() or "no commit"
    return commit + (" with uncommitted changes" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="run the model on this parameter file instead of measuring")
    options = parser.parse_args()
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"])}
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        centre = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        fail(f"environment: {error}")
    if centre not in TEMPERATURES:
        fail(f"the corner's temperature {centre:g} C is not one of the table's {TEMPERATURES}")
    env["text"] = netlist_text(env["netlist"])
    runner = Runner(folder)
    figures = {}

    try:
        if options.params:
            params = LoopParams.load(options.params)
            zero = params.controls.index(0.0)
            rows = np.asarray(params.frequency)[params.temperatures.index(centre)]
            band = params.bands[int(np.argmin([abs(row[zero] - F_TARGET) for row in rows]))]
        else:
            params, band, figures = measure(runner, env, corner, centre)
        params.save(os.path.join(folder, "params.toml"))
        figures["measure_cpu_s"] = cpu_seconds()
        model_start = time.process_time()
        figures.update(model_figures(params, band, centre))
        figures["model_cpu_s"] = time.process_time() - model_start
    except (BenchError, FitError, ParamError, DetectorError, InjectionError, PumpError, WaveError,
            inj.BenchError, OSError, ValueError) as error:
        fail(str(error))

    # noise budget
    # without the noise budget the jitter row fails for want of its figure, and the rest stand
    missing, failed = None, None
    try:
        from noise import budget, write_spectra
    except ImportError as error:
        budget = None
        missing = f"no noise budget, so no jitter_fs: {error}"
    if budget is not None:
        noise_start = cpu_seconds()
        os.makedirs(os.path.join(folder, "noise"), exist_ok=True)
        try:
            shares = budget(env["header"], env["netlist"], os.path.join(folder, "noise"), params)
            run = f"benches/model.py at {corner} on commit {git_commit()}"
            if options.params:
                run += f", parameters of {params.run}"
            write_spectra(os.path.join(folder, "noise_spectra.csv"), shares, run)
        except Exception as error:  # noqa: BLE001 - a failed budget fails the bench
            failed = f"noise budget: {error}"
        else:
            for key, value in shares.items():
                figures[key if key == "jitter_fs" else f"noise_{key}"] = value
        figures["noise_cpu_s"] = cpu_seconds() - noise_start
    figures["cpu_s"] = cpu_seconds()

    figures["band"] = band
    for key, value in figures.items():
        if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
            print(f"{key} = {value}")
        elif isinstance(value, (float, np.floating)):
            print(f"{key} = {value:.5g}")
    if missing:
        print(f"model bench: {missing}", file=sys.stderr)
    if failed:
        fail(failed)


def measure(runner, env, corner, centre):
    figures = {}
    spent = cpu_seconds()
    home, free = tuning(runner, env, centre)
    figures["cpu_free_s"] = cpu_seconds() - spent
    measured = {key: value["freq"] for key, value in free.items()}
    table, share = fill_table(BANDS, CONTROLS, TEMPERATURES, measured, home, centre)
    steps = [step for value in free.values() for step in value["steps"]]
    strobe_delay = float(np.mean(steps))
    figures.update({"table_measured_pct": 100 * share, "strobe_delay_ps": strobe_delay * 1e12,
                    "strobe_delay_spread_ps": float(np.ptp(steps)) * 1e12})

    level = free[(home, 0.0, centre)]
    spent = cpu_seconds()
    block = blocks(runner, env, level["swing"], level["common"])
    figures["cpu_blocks_s"] = cpu_seconds() - spent
    figures.update(block.pop("figures"))
    slope, offset, gm, pfd = block["slope"], block["offset"], block["gm"], block["pfd"]
    resistance, c1, c2, vcm = block["filter_r"], block["filter_c1"], block["filter_c2"], block["vcm"]

    # the curve at the control that holds 4 GHz with the strobe's lag, taken from the band's row
    row = table[TEMPERATURES.index(centre), BANDS.index(home)]
    target = lag_frequency(strobe_delay)
    if not np.all(np.diff(row) > 0):
        raise BenchError(f"band {home} does not rise in frequency with the control: {row}")
    control = float(np.interp(target, row, CONTROLS))
    spent = cpu_seconds()
    errors, drifts, rates = curve(runner, env, home, control)
    figures["cpu_curve_s"] = cpu_seconds() - spent
    before, after, beta, lag, spread = correction_fit(errors, drifts)
    figures.update({"curve_control_v": control, "curve_lag_ps": lag * 1e12, "curve_span_ps": spread * 1e12,
                    "curve_first_error_ps": errors[0] * 1e12})

    # The free-running runs end before the varactor bias has settled. The injection run is 25 times
    # longer, so its frequency between its last pulses sets the table, as a capacitance on the tank.
    settled = F_TARGET * (1 - float(np.mean(rates[-4:])))
    table = (table ** -2 + settled ** -2 - target ** -2) ** -0.5
    figures["table_error_mhz"] = (target - settled) / 1e6

    params = LoopParams(run=f"benches/model.py at {corner} on commit {git_commit()}", temperatures=TEMPERATURES,
                        bands=BANDS, controls=CONTROLS, frequency=table.tolist(), beta=beta,
                        curve_before=before.tolist(), curve_after=after.tolist(), detector_slope=slope,
                        detector_offset=offset, strobe_delay=strobe_delay, switch_pull=lag - strobe_delay,
                        pfd_current=pfd, track_gm=gm, filter_r=resistance, filter_c1=c1, filter_c2=c2, vcm=vcm)
    figures["switch_pull_ps"] = params.switch_pull * 1e12
    return params, home, figures


if __name__ == "__main__":
    main()
