#!/usr/bin/env python3
"""Injection bench: beta, held voltage, tracking balance in both lock states and reference spur of the loaded oscillator under injection."""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pump  # noqa: E402

from risinj.detector import DetectorError, pulse_centres, walk_band  # noqa: E402
from risinj.injection import (InjectionError, between_rates, beta, crossing_direction, cycle_errors,  # noqa: E402
                              loop_sense, next_point, spur_at_offsets, state_balance, strobe_delays, tracking_run)
from risinj.pump import PumpError, cycle_average, transconductance  # noqa: E402
from risinj.spectrum import HANN, SpectrumError, spur  # noqa: E402
from risinj.tuning import TRACK_LIMIT  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402
from risinj.netlist import STDCELLS, defines, netlist_text, reference_pwl, write_spiceinit  # noqa: E402

UPPER = ["spice/coil.spice", "spice/osc.spice"]

TARGET = 4.0e9
REF_PERIOD = 4e-9
HARMONIC = 16
STEP = 5e-12
PARALLEL = 2
# the bench's own decks converge on currents of 1 nA and voltages of 0.1 mV, which takes a tenth
# of the Newton iterations off and moves the held voltage by about 0.1 mV over 25 ns
SOLVER = "abstol=1e-9 vntol=1e-4"

# the reference starts early, because the tuning network's bias settles over tens of
# nanoseconds after start-up and it must settle under injection
REF_START = 3e-9
FREE_STOP = 10e-9
FREE_FROM = 5e-9
KVCO_CONTROL = 0.15
# the band walk starts one band from the nearest at every corner (5, 5 and 3 at tt, ss_hot, ff_cold)
FIRST_BAND = 4

# a locked run ends half a nanosecond after the reference edge that closes its last cycle. The
# step and probe runs read nothing after their last pulse, so they end PULSE_TAIL after that
# pulse's edge, once the pulse has fallen (0.66 ns after the edge at ss_hot).
LAST_EDGE_TAIL = 0.5e-9
PULSE_TAIL = 1e-9

# probe runs that find the control at the centre of the injected lock range, each read over its
# first PROBE_CYCLES pulses. The first probe runs as long as a point and serves as the lowest point
# when it holds lock at a detuning inside FIRST_POINT, so that point is not simulated twice.
PROBE_CYCLES = 10
PROBE_RUNS = 3
FIRST_POINT = (-3e6, -1e6)
# a run holds lock when its error moves less than LOCKED_DRIFT a cycle over its last cycles. The
# tuning network's bias still drifts under injection and the error creeps toward its settled
# value by about a tenth a cycle at tt, so the error may move by WINDOW_DRIFT over the cycles
# that end with a locked run's window. They span LOCK_CHECK_WINDOWS windows, because a short
# window alone would pass a slow slip.
LOCKED_DRIFT = 1.5e-12
WINDOW_DRIFT = 8e-12
LOCK_CHECK_WINDOWS = 2

# locked runs, in reference cycles: settling, spectrum window, each reference step. The held
# voltage still drifts when the window opens and the balances read its mean over the window, so
# the window is short and late (cycles 18 to 21). Four cycles need the spectrum's Hann window.
DETUNE = (-1.5e6, 0.0, 2e6)
SETTLE_CYCLES = 18
FFT_CYCLES = 4
FFT_WINDOW = HANN
STEP_CYCLES = 5
REF_STEP = 20e-12
OFFSET = 3e-12
EXTEND_SHORTEST = 1e6
EXTEND_LONGEST = 4e6
EXTEND_RUNS = 3
# the other lock state, half a tank period away: two points either side of its balance, each
# read over cycles 17 and 18 only, because only its held voltage is needed. Each shares the deck
# of the point at its control.
OTHER_DETUNE = (-1.5e6, 2e6)
OTHER_SETTLE = 17
OTHER_CYCLES = 2

# free-running strobes: reference edges every cycle from REF_START, inj_en low, and the tank's
# step read at every strobe after STROBE_FROM
STROBE_STOP = 19e-9
STROBE_FROM = 6e-9

FREE_PROBES = ["v(tank_p)", "v(tank_n)", "v(trk)"]
LOCK_PROBES = ["v(tank_p)", "v(tank_n)", "v(inj_g)", "v(vs_p)", "v(vs_n)", "v(out_p)", "v(out_n)", "v(pol)"]


class BenchError(Exception):
    pass


PUMP_INPUT = [
    "* held nodes into the pump's input pair and its diode loads",
    "xlt pts vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=3.5 nf=1",
    "xlp lpd vs_p pts vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8",
    "xln lnd vs_n pts vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8",
    "xlpd lpd lpd vss vss sky130_fd_pr__nfet_01v8 L=4 W=40.32 nf=48",
    "xlnd lnd lnd vss vss sky130_fd_pr__nfet_01v8 L=4 W=40.32 nf=48",
]


def reference(edges, vdd, stop):
    return f"vref refsrc vss pwl({reference_pwl(edges, REF_PERIOD, vdd, stop)})"


def tank_lines(vdd, band, top, bottom):
    """The control into the loop filter, the oscillator and every load on its tank, with their wire loads."""
    lines = [
        "* control from sources through 2 kohm into the loop filter, band through 1 kohm",
        f"vtp vtpsrc vss {top:.5f}", "rtp vtpsrc vtune_p 2k",
        f"vtn vtnsrc vss {bottom:.5f}", "rtn vtnsrc vtune_n 2k",
        "vpre presrc vss 0", "rpre presrc lf_preset 1k",
        "xlpf vtune_p vtune_n vcm lf_preset vdd vss lpf",
    ]
    for bit in range(3):
        lines += [f"vb{bit} b{bit}src vss {vdd if band >> bit & 1 else 0}", f"rb{bit} b{bit}src band{bit} 1k"]
    lines += [
        "",
        "xosc tank_p tank_n vtune_p vtune_n band0 band1 band2 inj_g vbp en vdd vss osc",
        "",
        "* tank loads: tank_buf into the divider clock pin, cml_buf into 150 fF, the sampler",
        "xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf",
        "xckl ck_p vss vss vdd vdd ckl sky130_fd_sc_hd__inv_1",
        "xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf",
        "cout_p out_p vss 150f", "cout_n out_n vss 150f",
        "xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler",
        "cpol pol vss 5f",
        *PUMP_INPUT,
        "",
        "* wire loads as in the top level",
        "cw_refc refc vss 20f", "cw_injg inj_g vss 8f", "cw_trk trk vss 6f", "cw_pcap pcap vss 6f",
        "cw_ckp ck_p vss 6f", "cw_ckn ck_n vss 6f", "cw_vsp vs_p vss 3f", "cw_vsn vs_n vss 3f",
        "cw_vtp vtune_p vss 15f", "cw_vtn vtune_n vss 15f", "cw_vcm vcm vss 20f",
    ]
    return lines


def deck(run, env, band, control, edges, inject, stop, probes, more=(), options=""):
    """One run's deck, writing wave.txt. more: further runs (name, edges, stop) of the same
    circuit with their own reference, each writing NAME.txt. options: solver options added to
    the defaults."""
    vdd = env["vdd"]
    lines = [f"* inj bench, {run}",
             f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"']
    if not defines(env["text"], "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{STDCELLS}"')
    lines += [f'.include "{ROOT}/{path}"' for path in UPPER]
    top, bottom = vdd / 2 + control / 2, vdd / 2 - control / 2
    lines += [
        f".option method=trap klu {options}".rstrip(),
        "",
        "* supplies and bias",
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "ven ensrc vss {vdd}", "ren ensrc en 1k",
        "xbias en vbn vbp vcm vdd vss bias",
        "",
        "* reference from a 50 ohm source",
        reference(edges, vdd, stop),
        "rref refsrc ref 50",
        "xrx ref refc vdd vss ref_rx",
        "* refc loads: the clock pins of pfd, lock_smp and ref_div4, one kit inverter each",
        "xrl1 refc vss vss vdd vdd rl1 sky130_fd_sc_hd__inv_1",
        "xrl2 refc vss vss vdd vdd rl2 sky130_fd_sc_hd__inv_1",
        "xrl3 refc vss vss vdd vdd rl3 sky130_fd_sc_hd__inv_1",
        "xrl4 refc vss vss vdd vdd rl4 sky130_fd_sc_hd__inv_1",
        f"vinjen injsrc vss {vdd if inject else 0}", "rinjen injsrc inj_en 1k",
        "xpg refc inj_en inj_g trk pcap vdd vss pulse_gen",
        "",
    ]
    lines += tank_lines(vdd, band, top, bottom)
    lines += [
        "cw_rl rl1 vss 1f", "cw_ckl ckl vss 1f",
        "",
        "* start-up kick, a short current pulse across the tank",
        "ikick tank_p tank_n pulse(0 1m 20p 20p 20p 60p 1)",
        f".ic v(vtune_p)={top:.5f} v(vtune_n)={bottom:.5f} v(xlpf.za)={top:.5f} v(xlpf.zb)={bottom:.5f}",
        ".ic v(vs_p)=0.75 v(vs_n)=0.75",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {stop:.5g} 0 {STEP:g}",
        f"wrdata wave.txt {' '.join(probes)}",
    ]
    # reset puts the circuit back to its start, or the next run would begin from the last one's end
    for name, later, end in more:
        lines += [
            "destroy all",
            "reset",
            f"alter @vref[pwl] = [ {reference_pwl(later, REF_PERIOD, vdd, end)} ]",
            f"tran {STEP:g} {end:.5g} 0 {STEP:g}",
            f"wrdata {name}.txt {' '.join(probes)}",
        ]
    lines += [
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_all(jobs, folder, spent=None):
    """Run decks, at most PARALLEL at once. jobs: (name, text). Returns CPU seconds, and adds
    each deck's to spent[name] when spent is given."""
    cpu = 0.0
    pending = list(jobs)
    running = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text = pending.pop(0)
            where = os.path.join(folder, name)
            os.makedirs(where, exist_ok=True)
            write_spiceinit(where)
            with open(os.path.join(where, "inj.sp"), "w") as handle:
                handle.write(text)
            if os.path.exists(os.path.join(where, "wave.txt")):
                os.remove(os.path.join(where, "wave.txt"))
            log = open(os.path.join(where, "ngspice.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "inj.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log))
        pid, status, usage = os.wait4(-1, 0)
        for entry in running:
            if entry[1].pid == pid:
                running.remove(entry)
                entry[2].close()
                cpu += usage.ru_utime + usage.ru_stime
                if spent is not None:
                    spent[entry[0]] = usage.ru_utime + usage.ru_stime
                code = os.waitstatus_to_exitcode(status)
                if code != 0:
                    raise BenchError(f"{entry[0]}: ngspice exited {code}")
                text = open(os.path.join(folder, entry[0], "ngspice.log")).read()
                if re.search(r"^\s*Error|timestep too small", text, re.M | re.I):
                    raise BenchError(f"{entry[0]}: ngspice reported an error")
                break
    return cpu


def free_frequency(wave, start, stop):
    diff = wave["v(tank_p)"] - wave["v(tank_n)"]
    edges = crossings(wave["time"], diff, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 10 or np.ptp(diff[wave["time"] >= start]) < 0.2:
        raise BenchError(f"the tank does not oscillate ({len(edges)} crossings)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tank_phase(wave, at):
    """Offset of the tank crossing (either direction) nearest to time at, in (-T/4, T/4]."""
    diff = wave["v(tank_p)"] - wave["v(tank_n)"]
    times = np.concatenate([crossings(wave["time"], diff, 0.0, True), crossings(wave["time"], diff, 0.0, False)])
    times = times[times < at]
    if len(times) < 4:
        raise BenchError("no tank crossings before the first reference edge")
    half = 0.5 / TARGET
    last = np.sort(times)[-1]
    return (last - at + 0.5 * half) % half - 0.5 * half


def probe(wave, vdd):
    """Detuning that the injection must hold in a probe run (Hz), and whether it holds lock.

    The detuning is read from the tank's drift between pulses over the last probed cycles, which
    stays meaningful when the run slips, where the slip rate itself does not.
    """
    time_axis = wave["time"]
    centres = pulse_centres(time_axis, wave["v(inj_g)"], 0.5 * vdd)
    if len(centres) < PROBE_CYCLES:
        raise BenchError(f"{len(centres)} injection pulses in the probe run, expected {PROBE_CYCLES}")
    centres = centres[:PROBE_CYCLES]
    half = 0.5 / TARGET
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    errors = np.unwrap(cycle_errors(time_axis, tank, centres, half), period=half)
    rates = between_rates(time_axis, tank, centres, half)[-4:-1]
    if not np.all(np.isfinite(rates)):
        raise BenchError("no tank crossings between the last pulses of the probe run")
    changes = np.diff(errors[-4:])
    return -float(np.mean(rates)) * TARGET, bool(np.max(np.abs(changes)) <= LOCKED_DRIFT), errors


def probe_point(probes):
    """Control and detuning (Hz) of the first probe where it can stand for the lowest point: it held
    lock on the first attempt, at a detuning inside FIRST_POINT. Otherwise None.

    probes: (control, detuning in MHz, whether it held lock) of each probe run, in order.
    """
    if len(probes) != 1:
        return None
    control, detune, is_locked = probes[0]
    if not is_locked or not FIRST_POINT[0] <= detune * 1e6 <= FIRST_POINT[1]:
        return None
    return control, detune * 1e6


def locked_figures(wave, vdd, steps, settle=SETTLE_CYCLES, window_cycles=FFT_CYCLES):
    """Figures of a locked run over its window. A window shorter than the spectrum's gives no spur."""
    time_axis = wave["time"]
    centres = pulse_centres(time_axis, wave["v(inj_g)"], 0.5 * vdd)
    expected = settle + window_cycles + (2 * STEP_CYCLES if steps else 0)
    if len(centres) < expected:
        raise BenchError(f"{len(centres)} injection pulses, expected {expected}")
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    errors = cycle_errors(time_axis, tank, centres, 0.5 / TARGET)
    rates = between_rates(time_axis, tank, centres, 0.5 / TARGET)

    window = slice(settle, settle + window_cycles)
    diff = wave["v(vs_p)"] - wave["v(vs_n)"]
    common = (wave["v(vs_p)"] + wave["v(vs_n)"]) / 2
    held, level = [], []
    for begin in centres[window]:
        inside = (time_axis >= begin + 0.1 * REF_PERIOD) & (time_axis <= begin + 0.9 * REF_PERIOD)
        held.append(np.trapezoid(diff[inside], time_axis[inside]) / np.ptp(time_axis[inside]))
        level.append(np.trapezoid(common[inside], time_axis[inside]) / np.ptp(time_axis[inside]))

    inside = (time_axis >= centres[settle]) & (time_axis <= centres[settle + window_cycles - 1])
    high = wave["v(pol)"][inside] > vdd / 2
    if high.any() and not high.all():
        raise BenchError("pol changes within the spectrum window")

    steady = errors[window]
    checked = errors[max(settle - (LOCK_CHECK_WINDOWS - 1) * window_cycles, 0):settle + window_cycles]
    if np.ptp(checked) > WINDOW_DRIFT:
        raise BenchError(f"not locked: the timing error moves {np.ptp(checked) * 1e12:.2f} ps over the "
                         f"{len(checked)} cycles to the end of the window")
    figures = {"offset": float(np.mean(steady)), "detune": -float(np.mean(rates[window])) * TARGET,
               "held": float(np.mean(held)), "common": float(np.mean(level)), "pol": int(high[0]),
               "state": crossing_direction(time_axis, tank, centres[window])}
    if window_cycles == FFT_CYCLES:
        start = centres[settle] - REF_PERIOD / 2
        spectrum = spur(time_axis, wave["v(out_p)"] - wave["v(out_n)"], start, REF_PERIOD, FFT_CYCLES, TARGET,
                        FFT_WINDOW)
        figures.update(spur=spectrum["spur_dbc"], upper=spectrum["upper_dbc"], lower=spectrum["lower_dbc"])
    if steps:
        first = settle + FFT_CYCLES
        figures["beta_up"] = beta(errors[first:first + STEP_CYCLES], figures["offset"])
        figures["beta_down"] = beta(errors[first + STEP_CYCLES:first + 2 * STEP_CYCLES], figures["offset"])
        figures["step_error"] = errors[first] - figures["offset"]
    figures["drift"] = np.ptp(checked)
    return figures


def usable(points, sense):
    """The points of the lock state where the tracking loop can rest, see tracking_run."""
    first, last = tracking_run([point["detune"] for point in points], [point["held"] for point in points],
                               [point["pol"] for point in points], sense)
    return points[first:last + 1]


def pump_gain(env, folder, common):
    """The pump's tracking transconductance with its sign, at the held common mode, from the pump
    bench's deck: differential current into the control per volt of vs_p - vs_n."""
    table = [(name, 0.0, 0.0, 1, sign * pump.TRACK_INPUT, pump.TRACK_CYCLES)
             for name, sign in (("trk_plus", 1), ("trk_minus", -1))]
    text = pump.deck(env["header"], env["netlist"], env["text"], table)
    for old, new in (("{0.6+vsd/2}", f"{{{common:.4f}+vsd/2}}"), ("{0.6-vsd/2}", f"{{{common:.4f}-vsd/2}}")):
        if old not in text:
            raise BenchError(f"the pump deck has no {old}")
        text = text.replace(old, new)
    cpu = run_all([("pump", text)], folder)
    currents = []
    for name, *_, (settle, count) in table:
        wave = read_wrdata(os.path.join(folder, "pump", f"{name}.txt"))
        currents.append(cycle_average(wave["time"], wave["i(vfl)"], pump.PERIOD, count,
                                      pump.START + (settle + count) * pump.PERIOD))
    return transconductance([pump.TRACK_INPUT, -pump.TRACK_INPUT], currents), cpu


def main():
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"])}
        folder = os.environ["SIGNOFF_DIR"]
    except (KeyError, ValueError) as error:
        print(f"inj bench: environment: {error}", file=sys.stderr)
        sys.exit(1)
    env["text"] = netlist_text(env["netlist"])
    vdd = env["vdd"]
    free_edges = [REF_START + k * REF_PERIOD for k in range(2)]
    strobe_edges = list(np.arange(REF_START, STROBE_STOP, REF_PERIOD))
    cpu = 0.0
    spent = {}
    # wave file of each run that is not its own deck's wave.txt
    files = {}

    def free(band, control):
        name = f"free_b{band}_{'p' if control > 0 else 'z'}"
        return name, deck(name, env, band, control, free_edges, False, FREE_STOP, FREE_PROBES, options=SOLVER)

    def read(name):
        return read_wrdata(os.path.join(folder, files.get(name, os.path.join(name, "wave.txt"))))

    try:
        # band nearest 4 GHz at zero control
        waves = {}

        def frequency(band):
            nonlocal cpu
            name, text = free(band, 0.0)
            cpu += run_all([(name, text)], folder, spent)
            waves[band] = read(name)
            return free_frequency(waves[band], FREE_FROM, FREE_STOP)

        band, measured = walk_band(frequency, TARGET, FIRST_BAND)

        # oscillator gain in that band, and the controls of the three points, beside a free run
        # with a strobe in every reference cycle for the tank's delay a strobe
        name, text = free(band, KVCO_CONTROL)
        strobe_job = ("free_strobes", deck("strobes", env, band, 0.0, strobe_edges, False, STROBE_STOP, FREE_PROBES,
                                           options=SOLVER))
        cpu += run_all([(name, text), strobe_job], folder, spent)
        upper = read(name)
        strobe_wave = read("free_strobes")
        strobes = crossings(strobe_wave["time"], strobe_wave["v(trk)"], vdd / 2, rising=False)
        strobes = strobes[(strobes > STROBE_FROM) & (strobes < STROBE_STOP - 1.5e-9)]
        if len(strobes) < 2:
            raise BenchError(f"{len(strobes)} strobes in the free-running strobe run")
        delays = strobe_delays(strobe_wave["time"], strobe_wave["v(tank_p)"] - strobe_wave["v(tank_n)"],
                               strobes, 0.5 / TARGET)
        kvco = (free_frequency(upper, FREE_FROM, FREE_STOP) - measured[band]) / KVCO_CONTROL
        if kvco <= 0:
            raise BenchError(f"oscillator gain {kvco / 1e6:.1f} MHz/V in band {band}")
        # reference placed so the first pulse lands near a tank crossing, from the free runs
        trk = crossings(waves[band]["time"], waves[band]["v(trk)"], vdd / 2, rising=False)
        if not len(trk):
            raise BenchError("no strobe in the free-running run")
        phase_zero = tank_phase(waves[band], trk[0])
        phase_high = tank_phase(upper, trk[0])
        half = 0.5 / TARGET
        phase_high = phase_zero + ((phase_high - phase_zero + 0.5 * half) % half - 0.5 * half)

        def reference_edges(control, count, steps=False, other=False):
            shift = phase_zero + (phase_high - phase_zero) * control / KVCO_CONTROL + (half if other else 0.0)
            edges = [REF_START + shift + k * REF_PERIOD for k in range(count)]
            if steps:
                first = SETTLE_CYCLES + FFT_CYCLES
                edges = [edge + (REF_STEP if first <= k < first + STEP_CYCLES else 0.0)
                         for k, edge in enumerate(edges)]
            return edges

        def locked(name, control, count, tail, steps=False, more=()):
            edges = reference_edges(control, count, steps)
            return name, deck(name, env, band, control, edges, True, edges[-1] + tail, LOCK_PROBES, more, SOLVER)

        # injection moves the frequency, so the centre of the injected lock range is probed
        control = (TARGET - measured[band]) / kvco
        probes = []
        for attempt in range(PROBE_RUNS):
            if abs(control) > TRACK_LIMIT:
                raise BenchError(f"control {control:.3f} V leaves the tracking limits")
            name = f"probe{attempt}"
            if attempt == 0:
                job = locked(name, control, SETTLE_CYCLES + FFT_CYCLES + 1, LAST_EDGE_TAIL)
            else:
                job = locked(name, control, PROBE_CYCLES, PULSE_TAIL)
            cpu += run_all([job], folder, spent)
            detune, is_locked, errors = probe(read(name), vdd)
            probes.append((control, detune / 1e6, is_locked))
            control -= detune / kvco
            if is_locked:
                break
        else:
            raise BenchError(f"no probe run locked: {probes}")
        centre_control = control
        controls = [centre_control + detune / kvco for detune in DETUNE]
        targets = list(DETUNE)
        reused = probe_point(probes)
        if reused:
            controls[0], targets[0] = reused
            files["lock0"] = os.path.join("probe0", "wave.txt")
        if max(abs(c) for c in controls) > TRACK_LIMIT:
            raise BenchError(f"controls {controls} leave the tracking limits")

        # each run of the other lock state goes after the point at its control, in one deck, or
        # in a deck of its own where that point is the probe
        later = {}
        jobs = []
        for index, detune in enumerate(OTHER_DETUNE):
            name = f"other{index}"
            host = DETUNE.index(detune)
            control = centre_control + detune / kvco
            edges = reference_edges(control, OTHER_SETTLE + OTHER_CYCLES + 1, other=True)
            if reused and host == 0:
                jobs.append((name, deck(name, env, band, control, edges, True, edges[-1] + LAST_EDGE_TAIL,
                                        LOCK_PROBES, (), SOLVER)))
                continue
            later.setdefault(host, []).append((name, edges, edges[-1] + LAST_EDGE_TAIL))
            files[name] = os.path.join(f"lock{host}", f"{name}.txt")
        for index, control in enumerate(controls):
            more = later.get(index, ())
            if index == 0 and reused:
                continue
            if index == 1:
                count = SETTLE_CYCLES + FFT_CYCLES + 2 * STEP_CYCLES
                jobs.append(locked("lock1", control, count, PULSE_TAIL, steps=True, more=more))
            else:
                jobs.append(locked(f"lock{index}", control, SETTLE_CYCLES + FFT_CYCLES + 1, LAST_EDGE_TAIL, more=more))
        # the longest deck first, so the two processes end together
        jobs.sort(key=lambda job: -len(job[1]))
        cpu += run_all(jobs, folder, spent)

        points = []
        for index, target in enumerate(targets):
            figures = locked_figures(read(f"lock{index}"), vdd, index == 1)
            figures["target"] = target
            points.append(figures)
        centre = points[1]
        others = []
        for index, detune in enumerate(OTHER_DETUNE):
            figures = locked_figures(read(f"other{index}"), vdd, False, OTHER_SETTLE, OTHER_CYCLES)
            figures["target"] = detune
            others.append(figures)
        if any(point["state"] != centre["state"] for point in points):
            raise BenchError("the points do not all lock in one state")
        if any(point["state"] == centre["state"] for point in others):
            raise BenchError("a run half a tank period later locks in the same state")

        # the loop's sign needs the pump's, read at the held common mode of the centre point
        gm, pump_cpu = pump_gain(env, folder, centre["common"])
        cpu += pump_cpu
        spent["pump"] = pump_cpu
        sense = loop_sense(gm, kvco)

        # more points toward a held-voltage target that the four do not reach, until the
        # oscillator leaves lock or the control its tracking limits
        stopped = ""
        for extra in range(EXTEND_RUNS):
            same = usable(points, sense)
            offsets = np.array([point["offset"] for point in same])
            helds = np.array([point["held"] for point in same])
            slope = np.polyfit(offsets, helds, 1)[0]
            detune = next_point([point["target"] for point in same], helds, slope, OFFSET,
                                EXTEND_SHORTEST, EXTEND_LONGEST)
            if detune is None:
                break
            beyond = [point["target"] for point in points if point["pol"] != same[0]["pol"]
                      and min(detune, same[0]["target"]) <= point["target"] <= max(detune, same[-1]["target"])]
            if beyond:
                stopped = f"; pol reads the other lock state at {beyond[0] / 1e6:+.1f} MHz"
                break
            control = centre_control + detune / kvco
            if abs(control) > TRACK_LIMIT:
                stopped = f"; at {detune / 1e6:+.1f} MHz the control leaves the tracking limits"
                break
            name = f"extra{extra}"
            cpu += run_all([locked(name, control, SETTLE_CYCLES + FFT_CYCLES + 1, LAST_EDGE_TAIL)], folder, spent)
            try:
                figures = locked_figures(read(name), vdd, False)
            except BenchError as error:
                stopped = f"; at {detune / 1e6:+.1f} MHz {error}"
                break
            figures["target"] = detune
            points = sorted(points + [figures], key=lambda point: point["target"])

        # only a lock state with negative feedback through the pump and the oscillator can hold
        # the loop, so the points of the other state are left out of the slope and the targets
        same = usable(points, sense)
        offsets = np.array([point["offset"] for point in same])
        helds = np.array([point["held"] for point in same])
        slope = np.polyfit(offsets, helds, 1)[0]
        pull = np.polyfit(offsets * 1e12, [point["detune"] / 1e6 for point in same], 1)[0]
    except (BenchError, WaveError, DetectorError, InjectionError, PumpError, SpectrumError, OSError) as error:
        print(f"inj bench: {error}", file=sys.stderr)
        sys.exit(1)

    report = {
        "beta": 0.5 * (centre["beta_up"] + centre["beta_down"]),
        "beta_up": centre["beta_up"],
        "beta_down": centre["beta_down"],
        "slope_mv_per_ps": slope * 1e-9,
        "detune_mhz_per_ps": pull,
        "band": band,
        "kvco_mhz_per_v": kvco / 1e6,
        "trk_gm_ns": gm * 1e9,
        "held_cm_v": centre["common"],
        "loop_sense": sense,
        "control_v": centre_control,
        "probe_runs": len(probes),
        "injection_shift_mhz": (TARGET - measured[band]) / 1e6 - kvco * centre_control / 1e6,
    }
    for index, point in enumerate(points):
        report[f"detune{index}_mhz"] = point["detune"] / 1e6
        report[f"offset{index}_ps"] = point["offset"] * 1e12
        report[f"held{index}_mv"] = point["held"] * 1e3
        report[f"spur{index}_dbc"] = point["spur"]
        report[f"drift{index}_ps"] = point["drift"] * 1e12
        report[f"pol{index}"] = point["pol"]
    for index, point in enumerate(others):
        report[f"other_detune{index}_mhz"] = point["detune"] / 1e6
        report[f"other_offset{index}_ps"] = point["offset"] * 1e12
        report[f"other_held{index}_mv"] = point["held"] * 1e3
        report[f"other_pol{index}"] = point["pol"]
    report["tank_delay_ps"] = float(np.mean(delays)) * 1e12
    report["tank_delay_min_ps"] = float(np.min(delays)) * 1e12
    report["tank_delay_max_ps"] = float(np.max(delays)) * 1e12
    report["cpu_s"] = cpu
    # the other lock state's runs count with the locked runs, in whose decks they mostly run
    for part, prefixes in (("free", ("free",)), ("probe", ("probe",)), ("lock", ("lock", "other")),
                           ("extra", ("extra",)), ("pump", ("pump",))):
        report[f"cpu_{part}_s"] = sum(value for name, value in spent.items() if name.startswith(prefixes))

    # the balance in each lock state, rise where the tank rises through zero on the pulse centre
    failures = []
    states = {centre["state"]: same, -centre["state"]: others}
    for sign, name in ((1, "rise"), (-1, "fall")):
        try:
            value, state_slope = state_balance([point["offset"] for point in states[sign]],
                                               [point["held"] for point in states[sign]],
                                               [point["detune"] for point in states[sign]], sense)
        except InjectionError as error:
            failures.append(f"balance, {name} state: {error}")
            continue
        report = {f"balance_mhz_{name}": value / 1e6, **report}
        report[f"slope_{name}_mv_per_ps"] = state_slope * 1e-9

    # every other figure is printed first, so a spur that cannot be placed still leaves them
    try:
        worst = spur_at_offsets(helds, [point["spur"] for point in same], slope, OFFSET)
    except InjectionError as error:
        worst = None
        failure = str(error) + stopped
    if worst is not None:
        report = {"spur_dbc": worst["worst"], "spur_plus3_dbc": worst["plus"],
                  "spur_minus3_dbc": worst["minus"], **report}
    for key, value in report.items():
        integer = key in ("band", "probe_runs", "loop_sense") or key.startswith("pol") or key.startswith("other_pol")
        print(f"{key} = {value}" if integer else f"{key} = {value:.4g}")
    if worst is None:
        failures.append(failure)
    for failure in failures:
        print(f"inj bench: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
