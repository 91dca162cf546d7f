#!/usr/bin/env python3
"""Noise bench: jitter budget of the injected output, estimated from simulated sensitivities and device noise."""

import argparse
import csv
import dataclasses
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from risinj import noise as pn  # noqa: E402
from risinj.loop import REF_PERIOD, F_TARGET, Loop, LoopParams, ParamError, tracking_open_loop  # noqa: E402
from risinj.netlist import STDCELLS, defines, netlist_text, reference_pwl, write_spiceinit  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402
from inj import PUMP_INPUT, tank_lines  # noqa: E402

REF_RATE = 1 / REF_PERIOD
SOURCES = ("reference", "ref_rx", "pulse_gen", "oscillator", "filter", "pump", "sampler", "buffer")
PARALLEL = 2
GM_SEL = 1

# the reference's floor at 250 MHz, from the specification
REFERENCE_FLOOR_DBC = -150.0

# .noise sweeps reach 25 times the output frequency, so every edge's white noise folds in whole
SWEEP = "dec 10 1e3 1e11"

# stages of each edge, as (node, crossing after the reference edge, weight). The injection
# instant is the centre of inj_g, so stages of only one of its edges count half.
REF_RX_STAGES = [("refb", 0, 1.0), ("refc", 0, 1.0)]
PULSE_STAGES = [(f"tap{k}", 0, 1.0) for k in range(1, 8)] + [
    ("a", 0, 0.5), ("pg", 0, 0.5), ("inj_g", 0, 0.5),
    ("tap8", 0, 0.5), ("b1", 0, 0.5), ("b", 0, 0.5), ("inj_g", 1, 0.5)]
REF_EDGE = 1e-9
CAPACITANCE_AT = 1e9
# largest current the held node may sink at the stage's balance, against some 100 uA of drive
BALANCE = 0.5e-6
# the holds' resistors while their stage is read and while it is not
HOLD_ON = 1e-3
HOLD_OFF = 1e12
EDGE_STOP = 2.5e-9
EDGE_STEP = 1e-12

# oscillator: kicks of KICK_CHARGE, triangles 2 KICK_HALF wide, KICK_SPACING apart after the start
KICKS = 12
KICK_START = 8e-9
KICK_SPACING = 5.618 / F_TARGET
KICK_HALF = 5e-12
KICK_CHARGE = 2e-15
KICK_STEP = 1.25e-12
# crossings fitted before a kick, and after it once the tank's amplitude has recovered
BEFORE = (1.0e-9, 0.02e-9)
AFTER = (0.45e-9, 0.02e-9)
BIAS_POINTS = 8
ISF_ORDER = 3
# a step of extra tail current after the kicks reads the frequency's pushing by the tail, between
# fits of the frequency over PUSH_BEFORE before it and PUSH_READ after it has settled
PUSH_CURRENT = 50e-6
PUSH_BEFORE = 1.5e-9
PUSH_SETTLE = 2e-9
PUSH_READ = 3e-9
LOW_SWEEP = "dec 5 1e4 1e8 1"

# held sampler output and tank common mode for the loads
VS_COMMON = 0.6


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Env:
    header: str
    netlist: str
    folder: str
    vdd: float
    temperature: float
    text: str = ""


def corner_env(header, netlist, folder):
    text = open(header).read()
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    temperature = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not vdd or not temperature:
        raise BenchError(f"{header} sets no vdd parameter or no temperature")
    return Env(header, netlist, folder, float(vdd.group(1)), float(temperature.group(1)), netlist_text(netlist))


# netlist

def subckt_devices(text, cell):
    """MOS devices of a cell as (drain, gate, source), and the cell's ports."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, ports, devices = False, None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "xX" and len(words) > 5 and "fet" in words[5]:
            devices.append(tuple(words[1:4]))
    if ports is None or not devices:
        raise BenchError(f"the netlist defines no cell {cell} with transistors")
    return devices, ports


def stage_inputs(devices, node, ports, rails=("vdd", "vss")):
    """Gate nodes of the devices that drive node, through series stacks."""
    gates = {gate for _, gate, _ in devices}
    stack = {node}
    found = set()
    while True:
        drivers = {device for device in devices if device[0] in stack or device[2] in stack}
        inner = {terminal for device in drivers for terminal in (device[0], device[2])
                 if terminal not in rails and terminal not in gates and terminal not in ports}
        if drivers == found and inner <= stack:
            break
        found = drivers
        stack |= inner
    if not found:
        raise BenchError(f"nothing drives {node}")
    return sorted({device[1] for device in found} - {node} - set(rails))


def cell_elements(text, cell):
    """(name, model, first terminal) of every kit device in a cell."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model:
                found.append((words[0].lower(), model.lower(), words[1]))
    if not found:
        raise BenchError(f"the netlist defines no cell {cell} with kit devices")
    return found


def noise_vectors(text, cell, path, names=None):
    """Names of ngspice's per-device noise vectors for the kit devices of a cell instance."""
    vectors = []
    for name, model, _ in cell_elements(text, cell):
        if names is not None and name not in names:
            continue
        if "fet" in model:
            vectors.append(f"onoise.m.{path}.{name}.m{model}")
        elif "res_" in model:
            vectors += [f"onoise_r.{path}.{name}.rbody", f"onoise_r.{path}.{name}.rhead"]
    return vectors


def read_raw(path, names):
    """Chosen vectors of an ASCII rawfile, with its scale first."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        variables = [line.split()[1] for line in lines[start:start + count]]
        values = lines.index("Values:") + 1
        numbers = []
        for line in lines[values:]:
            words = line.split()
            if words:
                numbers.append(float(words[-1]))
        table = np.array(numbers).reshape(points, count)
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII rawfile ({error})") from None
    missing = [name for name in names if name not in variables]
    if missing:
        raise BenchError(f"{path}: no vector {missing[0]}")
    chosen = {name: table[:, variables.index(name)] for name in names}
    for name, values in chosen.items():
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: {name} holds a value that is not finite")
    return table[:, 0], chosen


# runs

def run_decks(jobs, folder):
    """Run (name, deck) pairs, at most PARALLEL at once, and return the CPU seconds.

    ngspice may solve an operating point by its transient fallback (the bias cell needs it at
    ss_hot), so every deck's operating point is checked by its reader: bias_up, the stage's balance
    or the tank's oscillation.
    """
    cpu = 0.0
    pending = list(jobs)
    running = []
    try:
        cpu = _run(pending, running, folder)
    finally:
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    return cpu


def _run(pending, running, folder):
    cpu = 0.0
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text = pending.pop(0)
            where = os.path.join(folder, name)
            os.makedirs(where, exist_ok=True)
            write_spiceinit(where)
            with open(os.path.join(where, "run.sp"), "w") as handle:
                handle.write(text)
            for stale in os.listdir(where):
                if stale.endswith((".txt", ".raw")):
                    os.remove(os.path.join(where, stale))
            log = open(os.path.join(where, "ngspice.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log))
        # each run is waited for by its own pid, because the model bench calls budget with children of its own
        finished = None
        while finished is None:
            for entry in running:
                pid, status, usage = os.wait4(entry[1].pid, os.WNOHANG)
                if pid:
                    finished = entry
                    break
            else:
                time.sleep(0.05)
        name, _, log = finished
        running.remove(finished)
        log.close()
        cpu += usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        log_text = open(os.path.join(folder, name, "ngspice.log")).read()
        if code != 0:
            raise BenchError(f"{name}: ngspice exited {code}")
        # a failed gmin stepping is only a warning when source stepping then converges
        if re.search(r"^\s*Error|timestep too small|aborted|checkvalid", log_text, re.M | re.I):
            raise BenchError(f"{name}: ngspice reported an error")
    return cpu


def head(env, title, upper=False, bias=True):
    lines = [title, f'.include "{env.header}"', f'.include "{env.netlist}"']
    if not defines(env.text, "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{STDCELLS}"')
    if upper:
        lines += [f'.include "{ROOT}/spice/coil.spice"', f'.include "{ROOT}/spice/osc.spice"']
    lines += ["", "vsup vdd 0 {vdd}", "vgnd vss 0 0"]
    if bias:
        lines += ["ven ensrc vss {vdd}", "ren ensrc en 1k", "xbias en vbn vbp vcm vdd vss bias"]
    return lines + [""]


BIAS_CHECK = ["op", "print v(vbn) v(vbp) > bias.txt"]


def bias_up(env, path):
    """The bias cell's outputs at least 0.3 V from both rails, so its start-up has released."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    values = dict(re.findall(r"v\((vb[np])\)\s*=\s*([0-9.eE+-]+)", text))
    if set(values) != {"vbn", "vbp"}:
        raise BenchError(f"{path}: no bias voltages")
    for name, value in values.items():
        if not 0.3 < float(value) < env.vdd - 0.3:
            raise BenchError(f"{path}: {name} at {float(value):.3f} V, the bias cell is off")


def control_block(lines):
    # gmin stepping of 100 steps, then a transient operating point of ten 10 ns steps: at ss_hot the
    # forced bias points of the tank deck converge only that way (design note on the solver bounds)
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option gminsteps=100", "optran 1 1 1 10n 100n 0"] + lines + ["quit", ".endc", ".end", ""]


# reference path: ref_rx and pulse_gen with their loads

def reference_path(env, source, tank_common, holds=()):
    vdd = env.vdd
    lines = head(env, "* noise bench, reference path", bias=False)
    lines += [
        source,
        "rref refsrc ref 50",
        "xrx ref refc vdd vss ref_rx",
        "* refc loads: the clock pins of pfd, lock_smp and ref_div4, one kit inverter each",
        "xrl1 refc vss vss vdd vdd rl1 sky130_fd_sc_hd__inv_1",
        "xrl2 refc vss vss vdd vdd rl2 sky130_fd_sc_hd__inv_1",
        "xrl3 refc vss vss vdd vdd rl3 sky130_fd_sc_hd__inv_1",
        "xrl4 refc vss vss vdd vdd rl4 sky130_fd_sc_hd__inv_1",
        f"vinjen injsrc vss {vdd}", "rinjen injsrc inj_en 1k",
        "xpg refc inj_en inj_g trk pcap vdd vss pulse_gen",
        "* next stages: the injection switch and the sampler on a tank held at its common mode",
        f"vtank tanksrc vss {tank_common:.4f}", "rtp tanksrc tank_p 100", "rtn tanksrc tank_n 100",
        "xinj tank_p tank_n inj_g vss inj_switch",
        "vck cksrc vss 0", "rck cksrc ck_n 1k",
        "xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler",
        "cvsp vs_p vss 20f", "cvsn vs_n vss 20f", "cpol pol vss 5f",
        "cw_refc refc vss 20f", "cw_injg inj_g vss 8f", "cw_trk trk vss 6f", "cw_rl rl1 vss 1f",
    ]
    return lines + list(holds)


def block_nodes(env, cell, instance):
    devices, ports = subckt_devices(env.text, cell)
    nets = sorted({terminal for device in devices for terminal in device} - {"vdd", "vss"})
    return devices, ports, {net: (net if net in ports else f"{instance}.{net}") for net in nets}


def edge_deck(env, names, tank_common):
    source = f"vref refsrc vss pwl({reference_pwl([REF_EDGE], REF_PERIOD, env.vdd, EDGE_STOP)})"
    lines = reference_path(env, source, tank_common)
    probes = " ".join(f"v({name})" for name in names)
    return "\n".join(lines + control_block([f"tran {EDGE_STEP:g} {EDGE_STOP:g} 0 {EDGE_STEP:g}",
                                            f"wrdata edges.txt {probes}"]))


def holds_deck(env, stages, tank_common):
    """One deck that reads every stage in turn, its node held at mid-supply and its inputs where the
    edge finds them.

    stages: (run, node, inputs, values, active) for each stage. The active input is swept until the
    stage sinks no current from the node's hold, then .noise reads the stage's noise current into the
    hold and an AC run the node's capacitance. The upstream stages fight the input holds, so their
    noise is absorbed there. Every stage's holds are in the deck at once, each through a noiseless
    resistor of 1 mohm while its stage is read and 1 Tohm otherwise, so the circuit is loaded once.
    """
    holds = ["* the stages' input and node holds, switched by their noiseless resistors"]
    steps = []
    for index, (run, node, inputs, values, active) in enumerate(stages):
        resistance = HOLD_ON if index == 0 else HOLD_OFF
        switched = []
        for number, name in enumerate(inputs):
            holds += [f"vh{index}_{number} h{index}_{number} 0 dc {values[name]:.5f} ac 0",
                      f"rh{index}_{number} h{index}_{number} {name} {resistance:g} noisy=0"]
            switched.append(f"rh{index}_{number}")
        holds += [f"vn{index} n{index} 0 dc {env.vdd / 2} ac 0",
                  f"rn{index} n{index} {node} {resistance:g} noisy=0",
                  f"hn{index} sense{index} 0 vn{index} 1", f"rs{index} sense{index} 0 1g"]
        switched.append(f"rn{index}")

        sweep, hold = f"vh{index}_{inputs.index(active)}", f"vn{index}"
        if index:
            steps += ["destroy all"] + [f"alter @{name}[resistance]={HOLD_OFF:g}" for name in previous]
            steps += [f"alter @{name}[resistance]={HOLD_ON:g}" for name in switched]
        previous = switched
        steps += [
            f"alter vref dc={env.vdd if values.get('ref', env.vdd) > env.vdd / 2 else 0}",
            f"alter @{sweep}[acmag]=1",
            f"dc {sweep} 0 {env.vdd} 10m",
            f"meas dc coarse when i({hold})=0",
            "let low = coarse - 0.012",
            "let high = coarse + 0.012",
            f"dc {sweep} $&low $&high 0.2m",
            f"meas dc held when i({hold})=0",
            f"alter {sweep} dc=$&held",
            "op",
            f"print i({hold}) > {run}_balance.txt",
            f"noise v(sense{index}) {sweep} {SWEEP}",
            "setplot previous",
            f"wrdata {run}_current.txt onoise_spectrum",
            f"alter @{sweep}[acmag]=0",
            f"alter @{hold}[acmag]=1",
            f"ac lin 1 {CAPACITANCE_AT:g} {CAPACITANCE_AT:g}",
            f"let capacitance = -imag(i({hold})) / (2 * pi * {CAPACITANCE_AT:g})",
            f"print capacitance > {run}_capacitance.txt",
            f"alter @{hold}[acmag]=0",
        ]
    lines = reference_path(env, "vref refsrc vss 0", tank_common, holds)
    return "\n".join(lines + control_block(steps))


def read_balance(path):
    """Current (A) that the held node sinks at the stage's mid-supply point, which must be small."""
    try:
        found = re.search(r"i\(v\w+\)\s*=\s*([0-9.eE+-]+)", open(path).read())
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    if not found or not abs(float(found.group(1))) < BALANCE:
        raise BenchError(f"{path}: the stage is not balanced at mid-supply")
    return float(found.group(1))


def read_capacitance(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    found = re.search(r"capacitance\s*=\s*([0-9.eE+-]+)", text)
    if not found or not float(found.group(1)) > 0:
        raise BenchError(f"{path}: no positive capacitance")
    return float(found.group(1))


def stage_noise(env, cells, folder, tank_common):
    """Timing density (s^2/Hz, on the budget grid, before injection) of each reference-path block."""
    names, maps = [], {}
    for cell, instance, stages in cells:
        devices, ports, nodes = block_nodes(env, cell, instance)
        maps[cell] = (devices, ports, nodes)
        for node, _, _ in stages:
            if node not in nodes:
                raise BenchError(f"{cell} has no node {node}")
        names += [name for name in nodes.values() if name not in names]
    if "ref" not in names:
        names.append("ref")
    cpu = run_decks([("edges", edge_deck(env, names, tank_common))], folder)
    wave = read_wrdata(os.path.join(folder, "edges", "edges.txt"))
    time = wave["time"]
    grid = pn.grid()

    holds, entries = [], []
    for cell, instance, stages in cells:
        devices, ports, nodes = maps[cell]
        for node, which, weight in stages:
            name = nodes[node]
            value = wave[f"v({name})"]
            times = np.sort(np.concatenate([crossings(time, value, env.vdd / 2, True),
                                            crossings(time, value, env.vdd / 2, False)]))
            times = times[times > REF_EDGE]
            if len(times) <= which:
                raise BenchError(f"{cell} node {node} makes no edge {which + 1} after the reference edge")
            instant = times[which]
            slew = np.interp(instant, time, np.gradient(value, time))
            inputs = [nodes.get(net, net) for net in stage_inputs(devices, node, ports)]
            values = {net: float(np.interp(instant, time, wave[f"v({net})"])) for net in inputs}
            values["ref"] = float(np.interp(instant, time, wave["v(ref)"]))
            rates = {net: abs(np.interp(instant, time, np.gradient(wave[f"v({net})"], time))) for net in inputs}
            active = max(rates, key=rates.get)
            run = f"{cell}_{node}_{which}"
            holds.append((run, name, inputs, values, active))
            entries.append((cell, node, which, weight, slew, run))
    cpu += run_decks([("holds", holds_deck(env, holds, tank_common))], folder)

    blocks = {cell: np.zeros_like(grid) for cell, _, _ in cells}
    stages = []
    for cell, node, which, weight, slew, run in entries:
        frequency, density = pn.read_spectrum(os.path.join(folder, "holds", f"{run}_current.txt"))
        read_balance(os.path.join(folder, "holds", f"{run}_balance.txt"))
        capacitance = read_capacitance(os.path.join(folder, "holds", f"{run}_capacitance.txt"))
        timing = pn.switching_timing(frequency, density ** 2, capacitance, slew, env.vdd, REF_RATE, grid)
        blocks[cell] += weight ** 2 * timing
        stages.append({"cell": cell, "node": node, "edge": which, "slew_v_per_ps": slew * 1e-12,
                       "capacitance_ff": capacitance * 1e15, "jitter_fs": pn.rms_jitter(grid, timing) * 1e15})
    return blocks, stages, cpu


# oscillator

def band_and_control(params, temperature):
    loop = Loop(params, temperature)
    band = min(params.bands, key=lambda code: abs(loop.frequency_at(0.0, code) - F_TARGET))
    controls = np.linspace(-params.track_limit, params.track_limit, 337)
    frequency = np.array([loop.frequency_at(value, band) for value in controls])
    if not frequency.min() <= F_TARGET <= frequency.max():
        raise BenchError(f"band {band} does not reach {F_TARGET / 1e9:.3f} GHz inside the tracking limits")
    order = np.argsort(frequency)
    control = float(np.interp(F_TARGET, frequency[order], controls[order]))
    return band, control, loop.kvco(control, band)


def oscillator_lines(env, band, control):
    vdd = env.vdd
    top, bottom = vdd / 2 + control / 2, vdd / 2 - control / 2
    lines = head(env, "* noise bench, oscillator", upper=True)
    lines += [
        "* reference held low, so the strobe holds and injection is off",
        "vref refsrc vss 0", "rref refsrc ref 50",
        "xrx ref refc vdd vss ref_rx",
        "vinjen injsrc vss 0", "rinjen injsrc inj_en 1k",
        "xpg refc inj_en inj_g trk pcap vdd vss pulse_gen",
        "",
    ]
    lines += tank_lines(vdd, band, top, bottom)
    lines += [
        "cw_ckl ckl vss 1f",
        "",
    ]
    return lines, top, bottom


def kick_times():
    return KICK_START + KICK_SPACING * np.arange(KICKS)


def push_time():
    return kick_times()[-1] + KICK_SPACING + PUSH_BEFORE


def kick_deck(env, band, control):
    lines, top, bottom = oscillator_lines(env, band, control)
    level = KICK_CHARGE / KICK_HALF
    points = [(0.0, 0.0)]
    for centre in kick_times():
        points += [(centre - KICK_HALF, 0.0), (centre, level), (centre + KICK_HALF, 0.0)]
    step = push_time()
    stop = step + PUSH_SETTLE + PUSH_READ
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    lines += [
        "* start-up kick, then the small kicks that read the impulse sensitivity, then the tail step",
        "ikick tank_p tank_n pulse(0 1m 20p 20p 20p 60p 1)",
        f"isens tank_p tank_n pwl({pwl})",
        f"ipush 0 xosc.tail pwl(0 0 {step:.6e} 0 {step + 20e-12:.6e} {PUSH_CURRENT:g})",
        f".ic v(vtune_p)={top:.5f} v(vtune_n)={bottom:.5f} v(xlpf.za)={top:.5f} v(xlpf.zb)={bottom:.5f}",
        ".ic v(vs_p)=0.75 v(vs_n)=0.75",
        ".option method=trap klu",
    ]
    return "\n".join(lines + control_block([
        f"tran {KICK_STEP:g} {stop:.5g} 0 {KICK_STEP:g}",
        "wrdata kicks.txt v(tank_p) v(tank_n) v(out_p) v(out_n)"])), stop


def kick_shifts(wave):
    """Phase (rad, from the rising differential crossing) and timing shift (s) of every kick."""
    time = wave["time"]
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    rising = crossings(time, tank, 0.0, True)
    both = np.sort(np.concatenate([rising, crossings(time, tank, 0.0, False)]))
    if len(rising) < 20:
        raise BenchError(f"the tank does not oscillate ({len(rising)} rising crossings)")
    kicks = kick_times()
    phases, shifts, periods = [], [], []
    for index, centre in enumerate(kicks):
        end = kicks[index + 1] if index + 1 < len(kicks) else push_time()
        before = both[(both >= centre - KICK_HALF - BEFORE[0]) & (both <= centre - KICK_HALF - BEFORE[1])]
        after = both[(both >= centre + KICK_HALF + AFTER[0]) & (both <= end - KICK_HALF - AFTER[1])]
        if len(before) < 5 or len(after) < 5:
            raise BenchError(f"too few tank crossings around the kick at {centre * 1e9:.3f} ns")
        half = np.median(np.diff(before))
        fit_before = np.polyfit(np.arange(len(before)), before, 1)
        # the crossings after the kick are numbered on from those before it
        first = len(before) + int(round((after[0] - before[-1]) / half)) - 1
        fit_after = np.polyfit(first + np.arange(len(after)), after, 1)
        at = (centre - fit_before[1]) / fit_before[0]
        shifts.append(np.polyval(fit_after, at) - np.polyval(fit_before, at))
        last = rising[rising < centre]
        periods.append(2 * fit_before[0])
        phases.append(2 * math.pi * ((centre - last[-1]) / (2 * fit_before[0]) % 1.0))
    return np.array(phases), np.array(shifts), float(np.median(periods))


def pushing(wave):
    """Frequency change per ampere of extra tail current (Hz/A), from the step after the kicks."""
    time = wave["time"]
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    both = np.sort(np.concatenate([crossings(time, tank, 0.0, True), crossings(time, tank, 0.0, False)]))
    step = push_time()
    before = both[(both > step - PUSH_BEFORE) & (both < step)]
    after = both[both > step + PUSH_SETTLE]
    if len(before) < 8 or len(after) < 16:
        raise BenchError("too few tank crossings around the tail step")
    frequency = [0.5 / np.polyfit(np.arange(len(edges)), edges, 1)[0] for edges in (before, after)]
    return (frequency[1] - frequency[0]) / PUSH_CURRENT


def bias_points(wave, period):
    """Tank voltages at BIAS_POINTS phases of one cycle before the first kick."""
    time = wave["time"]
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    rising = crossings(time, tank, 0.0, True)
    start = rising[rising < KICK_START - 2 * period][-1]
    points = []
    for index in range(BIAS_POINTS):
        instant = start + index * period / BIAS_POINTS
        points.append((2 * math.pi * index / BIAS_POINTS, float(np.interp(instant, time, wave["v(tank_p)"])),
                       float(np.interp(instant, time, wave["v(tank_n)"]))))
    return points


def tank_noise_deck(env, band, control, points):
    """The tank held at each bias point; the noise current into the holding sources, and at the
    crossing the buffer's output noise."""
    lines, top, bottom = oscillator_lines(env, band, control)
    lines += [
        "* tank held; the current into each holding source read by a noiseless ammeter, and their sum",
        f"vhp tank_p 0 dc {points[0][1]:.5f} ac 1",
        f"vhn tank_n 0 dc {points[0][2]:.5f}",
        "hp sense_p 0 vhp 1", "hn sense_n 0 vhn 1",
        "rsp sense_p 0 1g", "rsn sense_n 0 1g",
        "hs1 common_a 0 vhp 1", "hs2 common common_a vhn 1", "rcm common 0 1g",
    ]
    steps = ["set filetype=ascii"]
    for index, (_, positive, negative) in enumerate(points):
        steps += [f"alter vhp dc={positive:.5f}", f"alter vhn dc={negative:.5f}",
                  "noise v(sense_p,sense_n) vhp dec 20 3e9 6e9",
                  "setplot previous",
                  f"wrdata tank{index}.txt onoise_spectrum",
                  f"noise v(sense_p,sense_n) vhp {LOW_SWEEP}",
                  "setplot previous",
                  f"write low{index}.raw"]
    steps += [f"alter vhp dc={points[0][1]:.5f}", f"alter vhn dc={points[0][2]:.5f}",
              f"noise v(common) vhp {LOW_SWEEP}", "setplot previous", "write tail.raw"]
    steps += [f"alter vhp dc={0.5 * (points[0][1] + points[0][2]):.5f}",
              f"alter vhn dc={0.5 * (points[0][1] + points[0][2]):.5f}",
              f"noise v(out_p,out_n) vhp {SWEEP}", "setplot previous",
              "wrdata buffer.txt onoise_spectrum",
              "* the buffer's differential gain",
              "alter @vhn[acmag]=1", "alter @vhn[acphase]=180",
              f"ac {SWEEP}", "let gain = mag(v(out_p) - v(out_n)) / 2", "wrdata gain.txt gain"]
    return "\n".join(lines + control_block(BIAS_CHECK + steps))


def rising_slew(wave, node, period):
    """Slew (V/s) of a differential pair of nodes at its last rising crossing before the first kick."""
    time = wave["time"]
    value = wave[f"v({node}_p)"] - wave[f"v({node}_n)"]
    edges = crossings(time, value, 0.0, True)
    edges = edges[(edges > KICK_START - 3 * period) & (edges < KICK_START)]
    if not len(edges):
        raise BenchError(f"{node}_p and {node}_n do not cross before the first kick")
    return float(np.interp(edges[-1], time, np.gradient(value, time)))


def read_gain(path, frequency):
    try:
        wave = read_wrdata_scale(path, "frequency")
    except WaveError as error:
        raise BenchError(str(error)) from None
    if "gain" not in wave or not np.allclose(wave["frequency"], frequency, rtol=1e-6):
        raise BenchError(f"{path}: no gain at the noise sweep's frequencies")
    if np.any(wave["gain"] <= 0):
        raise BenchError(f"{path}: the buffer's gain is not positive")
    return wave["gain"]


def read_wrdata_scale(path, scale):
    """Columns of a wrdata file whose first column is scale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            body = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if not names or names[0] != scale or body.shape[1] != len(names) or not np.all(np.isfinite(body)):
        raise WaveError(f"{path}: not columns under {scale}")
    return {name: body[:, index] for index, name in enumerate(names)}


def oscillator_noise(env, params, folder):
    band, control, kvco = band_and_control(params, env.temperature)
    text, stop = kick_deck(env, band, control)
    cpu = run_decks([("kicks", text)], folder)
    wave = read_wrdata(os.path.join(folder, "kicks", "kicks.txt"))
    phases, shifts, period = kick_shifts(wave)
    sensitivity = shifts / KICK_CHARGE
    coefficients = pn.isf_series(phases, sensitivity, ISF_ORDER)
    residual = sensitivity - pn.isf(coefficients, phases)
    points = bias_points(wave, period)
    cpu += run_decks([("tank", tank_noise_deck(env, band, control, points))], folder)
    bias_up(env, os.path.join(folder, "tank", "bias.txt"))

    # white noise near the carrier, by the ISF over the cycle; the holding sources take (i_n - i_p)
    # and a kick across the tank is half of that
    densities = []
    for index in range(len(points)):
        frequency, density = pn.read_spectrum(os.path.join(folder, "tank", f"tank{index}.txt"))
        densities.append(float(pn.at(frequency, density ** 2, [1 / period])[0]) / 4)
    grid = pn.grid()
    at_points = pn.isf(coefficients, [p[0] for p in points])
    white = pn.oscillator_density(grid, at_points, densities)

    # slow noise of the cross-coupled pair through the ISF's mean
    core = [(name, drain) for name, model, drain in cell_elements(env.text, "vco_core") if "fet" in model]
    pair = [name for name, drain in core if drain in ("tank_p", "tank_n")]
    if len(pair) != 2:
        raise BenchError(f"vco_core has {len(pair)} devices on the tank, expected the cross-coupled pair")
    flicker = np.zeros_like(grid)
    for vector in noise_vectors(env.text, "vco_core", "xosc.xcore", pair):
        rows = []
        for index in range(len(points)):
            frequency, found = read_raw(os.path.join(folder, "tank", f"low{index}.raw"), [vector])
            rows.append(np.sqrt(pn.at(frequency, found[vector] ** 2, grid)) / 2)
        flicker += pn.upconverted_density(grid, at_points, np.array(rows))

    # the tail's current noise, which pushes the frequency
    others = [name for name, _ in core if name not in pair]
    tail_vectors = noise_vectors(env.text, "vco_core", "xosc.xcore", others) + noise_vectors(env.text, "bias", "xbias")
    frequency, found = read_raw(os.path.join(folder, "tank", "tail.raw"), tail_vectors)
    tail_current = sum(pn.at(frequency, found[vector] ** 2, grid) for vector in tail_vectors)
    push = pushing(wave)
    tail = pn.pushed_density(grid, push, tail_current, 1 / period)
    free = {"white": white, "pair_flicker": flicker, "tail": tail}

    # the tank overdrives cml_buf's input pair, so slow noise is referred to the pair's gates through
    # the passband gain and timed on the tank's slew. Timed on the output's slew instead, as a linear
    # amplifier would, it reads the passband gain over the gain at 4 GHz higher.
    slew = {name: rising_slew(wave, node, period) for name, node in (("tank", "tank"), ("out", "out"))}
    frequency, density = pn.read_spectrum(os.path.join(folder, "tank", "buffer.txt"))
    gain = read_gain(os.path.join(folder, "tank", "gain.txt"), frequency)
    slow = pn.at(frequency, density ** 2, grid) / np.max(gain) ** 2
    fast = pn.folded(frequency, density ** 2, 1 / period, grid) - pn.at(frequency, density ** 2, grid)
    buffer = pn.edge_timing(slow, slew["tank"]) + pn.edge_timing(fast, slew["out"])

    cycle = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    free_at = {name: pn.at(grid, density, [1e6])[0] for name, density in free.items()}
    figures = {"free_l1mhz_dbc": float(pn.level_dbc(sum(free_at.values()), 1 / period)),
               "free_white_l1mhz_dbc": float(pn.level_dbc(free_at["white"], 1 / period)),
               "pushing_mhz_per_ma": push * 1e-9, "band": band, "control_v": control, "kvco_mhz_per_v": kvco / 1e6,
               "free_ghz": 1e-9 / period, "isf_rms_s_per_c": float(np.sqrt(np.mean(pn.isf(coefficients, cycle) ** 2))),
               "isf_mean_s_per_c": float(coefficients[0]),
               "isf_fit_rms_pct": float(100 * np.std(residual) / np.sqrt(np.mean(sensitivity ** 2))),
               "tank_noise_pa2_per_hz": float(np.mean(densities)) * 1e24,
               "tank_slew_v_per_ps": slew["tank"] * 1e-12, "buffer_slew_v_per_ps": slew["out"] * 1e-12,
               "buffer_gain": float(np.max(gain)), "buffer_gain_at_f0": float(np.interp(1 / period, frequency, gain)),
               "tank_common_v": float(np.mean(wave["v(tank_p)"]))}
    return free, buffer, kvco, figures, cpu


# tracking loop sources

def pump_deck(env, params):
    vdd = env.vdd
    lines = head(env, "* noise bench, tracking pump")
    sel = [GM_SEL & 1, GM_SEL >> 1 & 1]
    lines += [
        "xcp up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss cpump",
        "* pfd idle, tracking mode, pump on",
        "vup upsrc vss 0", "rup upsrc up 1k", f"vupb upbsrc vss {vdd}", "rupb upbsrc upb 1k",
        "vdn dnsrc vss 0", "rdn dnsrc dn 1k", f"vdnb dnbsrc vss {vdd}", "rdnb dnbsrc dnb 1k",
        f"vmode modesrc vss {vdd}", "rmode modesrc mode_trk 1k",
        f"vpen pensrc vss {vdd}", "rpen pensrc pump_en 1k",
        f"vsel0 sel0src vss {vdd * sel[0]}", "rsel0 sel0src gm_sel0 1k",
        f"vsel1 sel1src vss {vdd * sel[1]}", "rsel1 sel1src gm_sel1 1k",
        "* held sampler outputs, noiseless; their kT/C is counted apart",
        f"vvsp vs_p vss {VS_COMMON}", f"vvsn vs_n vss {VS_COMMON}",
        "* control held at vcm, the current into each holding source read by a noiseless ammeter",
        f"vhp vtune_p 0 dc {params.vcm} ac 1", f"vhn vtune_n 0 dc {params.vcm}",
        "hp sense_p 0 vhp 1", "hn sense_n 0 vhn 1", "rsp sense_p 0 1g", "rsn sense_n 0 1g",
    ]
    return "\n".join(lines + control_block(BIAS_CHECK + [f"noise v(sense_p,sense_n) vhp {SWEEP}", "setplot previous",
                                            "wrdata pump.txt onoise_spectrum"]))


def sampler_deck(env, tank_common):
    vdd = env.vdd
    lines = head(env, "* noise bench, sampler in track")
    lines += [
        f"vtank tank_p vss dc {tank_common:.4f} ac 1", "rtn tank_p tank_n 1",
        f"vtrk trksrc vss {vdd}", "rtrk trksrc trk 100",
        "vck cksrc vss 0", "rck cksrc ck_n 1k",
        "xsampler tank_p tank_n trk trk ck_n vs_p vs_n pol vdd vss sampler",
        "cpol pol vss 5f",
        *PUMP_INPUT,
        "cw_vsp vs_p vss 3f", "cw_vsn vs_n vss 3f",
    ]
    # the track switch's kT/C on the hold capacitors; the hold phase's charge sharing into vs_p and vs_n
    # keeps the held density at low frequency, 2 var T, and is left out
    return "\n".join(lines + control_block(BIAS_CHECK + [
        "noise v(xsampler.hold_p,xsampler.hold_n) vtank dec 10 1e3 1e12", "setplot previous",
        "wrdata sampler.txt onoise_spectrum"]))


# budget

def budget(header, netlist, folder, params):
    """Jitter of the injected output by source (fs rms, 10 kHz to 100 MHz) and the spectra.

    An estimate from simulated sensitivities and device noise: ngspice's transient is noiseless,
    so the oscillator's sensitivity comes from small kicks and every source's level from .noise.
    """
    params.check()
    os.makedirs(folder, exist_ok=True)
    env = corner_env(header, netlist, folder)
    grid = pn.grid()

    free, buffer, kvco, figures, cpu = oscillator_noise(env, params, folder)
    tank_common = figures["tank_common_v"]
    blocks, stages, spent = stage_noise(env, [("ref_rx", "xrx", REF_RX_STAGES),
                                              ("pulse_gen", "xpg", PULSE_STAGES)], folder, tank_common)
    cpu += spent
    cpu += run_decks([("pump", pump_deck(env, params)), ("sampler", sampler_deck(env, tank_common))], folder)
    for run in ("pump", "sampler"):
        bias_up(env, os.path.join(folder, run, "bias.txt"))

    beta, gm = params.beta, params.track_gm[GM_SEL]
    frequency, density = pn.read_spectrum(os.path.join(folder, "pump", "pump.txt"))
    pump_current = pn.at(frequency, density ** 2, grid) / 4
    frequency, density = pn.read_spectrum(os.path.join(folder, "sampler", "sampler.txt"))
    held_variance = pn.integrate(frequency, density ** 2, frequency[0], frequency[-1])

    sensitivity = 1 / (1 + tracking_open_loop(params, kvco, grid, GM_SEL))
    injected = pn.reference_transfer(grid, beta, REF_RATE)
    control = pn.control_to_timing(grid, beta, REF_RATE, kvco, F_TARGET) * sensitivity
    impedance = pn.filter_impedance(grid, params.filter_r, params.filter_c1, params.filter_c2)
    division = pn.resistor_division(grid, params.filter_r, params.filter_c1, params.filter_c2)

    free = {name: pn.at_output(pn.oscillator_transfer(grid, beta, REF_RATE) * sensitivity, density)
            for name, density in free.items()}
    spectra = {
        "reference": pn.at_output(injected, np.full_like(grid, pn.timing_density(REFERENCE_FLOOR_DBC, REF_RATE))),
        "ref_rx": pn.at_output(injected, blocks["ref_rx"]),
        "pulse_gen": pn.at_output(injected, blocks["pulse_gen"]),
        "oscillator": sum(free.values()),
        "filter": pn.at_output(control * division, pn.resistor_density(params.filter_r, env.temperature)),
        "pump": pn.at_output(control * impedance, pump_current),
        "sampler": pn.at_output(control * impedance * gm, pn.held_density(grid, held_variance, REF_PERIOD)),
        "buffer": buffer,
    }
    spectra["total"] = sum(spectra[name] for name in SOURCES)

    result = {"jitter_fs": pn.rms_jitter(grid, spectra["total"]) * 1e15}
    for name in SOURCES:
        result[f"{name}_fs"] = pn.rms_jitter(grid, spectra[name]) * 1e15
    for name, density in free.items():
        result[f"oscillator_{name}_fs"] = pn.rms_jitter(grid, density) * 1e15
    result.update({
        "injection_corner_mhz": pn.injection_corner(beta, REF_RATE) / 1e6,
        "beta": beta,
        "held_noise_uv": math.sqrt(held_variance) * 1e6,
        "pump_noise_fa_per_rthz": math.sqrt(pump_current[0]) * 1e15,
        **figures,
        "cpu_s": cpu,
        "frequency": grid,
        "spectra": spectra,
        "stages": stages,
    })
    return result


def write_spectra(path, result, run):
    """Each source's output timing density and the total against offset frequency, as CSV under a
    line that names the run."""
    names = SOURCES + ("total",)
    frequency = np.asarray(result["frequency"], dtype=float)
    columns = [np.asarray(result["spectra"][name], dtype=float) for name in names]
    if any(column.shape != frequency.shape or not np.all(np.isfinite(column)) for column in columns):
        raise BenchError("a spectrum is not finite or does not match the frequency grid")
    if not run or "\n" in run:
        raise BenchError("the spectra need one line naming their run")
    with open(path, "w", newline="") as handle:
        handle.write(f"# run: {run}\n")
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_s2_per_hz" for name in names])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6e}"] + [f"{column[index]:.6e}" for column in columns])


# stand-in parameters for a run of this bench alone, until the model bench measures them

STAND_IN = {
    # beta, detector slope on the injected tank (V/s), Kvco (Hz/V), trk_gm at gm_sel 01 (S), band at 4 GHz
    "tt": (0.280, -13.0e9, 147.4e6, 992e-9, 4),
    "ss_hot": (0.253, -13.2e9, 157.3e6, 628e-9, 5),
    "ff_cold": (0.265, -12.4e9, 149.2e6, 1438e-9, 3),
}
STAND_IN_RUN = ("stand-in: the hand-typed tt file with beta, slope and Kvco of the inj and osc benches"
                " (CI run on 45e08f9) and the tracking transconductance of the pump bench (4a56940)")


def stand_in(corner):
    if corner not in STAND_IN:
        raise BenchError(f"no stand-in parameters for corner {corner}")
    beta, slope, kvco, gm, band = STAND_IN[corner]
    params = LoopParams.load(os.path.join(ROOT, "tests", "cases", "loop_hand_tt.toml"))
    table = np.asarray(params.frequency)
    zero = params.controls.index(0.0)
    hand_kvco = Loop(params).kvco(0.0, params.bands[0])
    table = table[:, :, zero:zero + 1] + (table - table[:, :, zero:zero + 1]) * kvco / hand_kvco
    table = table + F_TARGET - table[1, params.band_index(band), zero]
    scale = gm / params.track_gm[GM_SEL]
    return dataclasses.replace(params, run=STAND_IN_RUN, beta=beta, detector_slope=slope, frequency=table.tolist(),
                               track_gm=[value * scale for value in params.track_gm])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="loop parameter file measured at this corner (default: stand-in)")
    args = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"noise bench: environment lacks {error}", file=sys.stderr)
        sys.exit(1)
    try:
        params = LoopParams.load(args.params) if args.params else stand_in(corner)
        result = budget(header, netlist, folder, params)
        write_spectra(os.path.join(folder, "noise_spectra.csv"), result,
                      f"benches/noise.py at {corner}, parameters: {params.run}")
    except (BenchError, ParamError, pn.NoiseError, WaveError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"* estimate from simulated sensitivities and device noise (ngspice is noiseless in transient);"
          f" parameters: {params.run}")
    for key, value in result.items():
        if key in ("frequency", "spectra", "stages"):
            continue
        print(f"{key} = {value}" if key == "band" else f"{key} = {value:.4g}")
    for stage in result["stages"]:
        print(f"* stage {stage['cell']}.{stage['node']} edge {stage['edge']}: slew {stage['slew_v_per_ps']:+.4f} V/ps,"
              f" {stage['capacitance_ff']:.1f} fF, {stage['jitter_fs']:.2f} fs before injection")


if __name__ == "__main__":
    main()
