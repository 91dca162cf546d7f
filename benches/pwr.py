#!/usr/bin/env python3
"""Power bench: the whole transistor deck in injection lock with tracking, with the logic's synthesised netlist."""

# The logic runs in a deck of its own, clocked by a ref_div4 of its own from the received reference
# that the whole deck's run recorded, with the status outputs of that run on its inputs, because the
# whole deck does not start with the logic in it (design note on the logic in the power bench). Its
# kit cells run on per-size transistor models, because ngspice takes minutes to expand the kit's own
# transistor subcircuits for every transistor of the logic. The logic's outputs are left open on
# 5 fF each, and the deck's control pins are driven by the bench for the lock state, as in the lock
# bench, because the logic's own sequence needs microseconds to reach tracking.

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from lock import BAND_SKIP, BAND_STOP, FREE_PROBES, OUT_PERIOD, TARGET, BenchError, Wave  # noqa: E402
from lock_decks import REF_PERIOD, STDCELLS, DeckError, header, level, loop_deck, run_all  # noqa: E402
from risinj.detector import DetectorError, walk_band  # noqa: E402
from risinj.netlist import defines, netlist_text  # noqa: E402
from risinj.placement import PlacementError, counts_per_cycle, injection_placement, tank_errors  # noqa: E402
from risinj.sized_models import ModelError, SizedModels, sized_cells  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402

TOP = ROOT / "spice/risinj.spice"
LOGIC = ROOT / "build/logic/risinj_ctrl.spice"
METERED = "risinj_pwr"

# band walk and the second tuning point
FIRST_BAND = 4
SECOND_CONTROL = 0.2

# injection run
RELEASE = 8e-9
RESET_RELEASE = 2e-9
# eight cycles, so that the pull-in onto the short gate's lock point (about 0.7 a cycle) has ended before the window
SETTLE_CYCLES = 8
# a multiple of four, so that the window holds whole cycles of clk_ctrl too
CYCLES = 8
STOP_MARGIN = 50e-12

# the spacing of the reference edges that bound the window, against the reference period
PERIOD_TOLERANCE = 0.01
# the blocks' ammeters against the supply, which also carries the decoupling and its 0.2 Ohm
SUM_TOLERANCE = 0.01
# first and second half of the window
SETTLE_TOLERANCE = 0.01
LOCK_SPREAD = 2e-12

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "SUM", "COUT", "COUT_N", "GCLK", "HI", "LO"}
SUPPLY_PORTS = {"vpwr", "vdd", "vccd1"}
GROUND_PORTS = {"vgnd", "vss", "vssd1"}
CLOCK_PORTS = {"clk", "clk_ctrl"}
RESET_LOW_PORTS = {"rst_n", "rstn", "reset_n", "resetn", "rst_b", "reset_b"}
RESET_HIGH_PORTS = {"rst", "reset"}
STATUS_PORTS = ("vt_hi", "vt_lo", "trk_hi", "trk_lo", "lock_smp", "pol")
# the deck's control pins and the register bus, on the logic's open outputs
OUTPUT_LOAD = "5f"
# sources of the recorded received reference and status levels in the logic run
REFC_SOURCE = 100
STATUS_SOURCE = 1e3
LOGIC_STEP = 20e-12
# KLU runs the logic deck in half the CPU of Sparse 1.3. It once stalled at the first reference edge
# (timestep too small in ref_div4's clock buffer), so Sparse 1.3 is run when it fails
LOGIC_SOLVERS = (".option method=trap klu", ".option method=trap")
# the logic run repeats the last clk_ctrl cycle of the deck's window, after its reset and about one
# cycle more; the lead puts its start 1 ns after a falling reference edge, so refc is flat there
LOGIC_CYCLES = 4
LOGIC_LEAD = 17e-9
# the logic's copies of the kit cells, on per-size transistor models
SIZED = "__sized"


class PowerError(Exception):
    pass


# measurement

def read_wave(path, names):
    """The run's vectors, every one of names among them."""
    try:
        data = read_wrdata(path)
    except WaveError as error:
        raise PowerError(str(error)) from None
    missing = [name for name in names if name not in data]
    if missing:
        raise PowerError(f"{path}: no vector {', '.join(missing)}")
    return data


def window_edges(edges, period, cycles, stop):
    """The last cycles + 1 edges at or before stop, each cycle within PERIOD_TOLERANCE of period."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PowerError("reference edges do not increase")
    if not period > 0 or cycles < 1:
        raise PowerError(f"period {period} and {cycles} cycles")
    edges = edges[edges <= stop]
    if len(edges) < cycles + 1:
        raise PowerError(f"{len(edges)} reference edges in the run, {cycles + 1} needed")
    edges = edges[-cycles - 1:]
    spacing = np.diff(edges)
    worst = spacing[np.argmax(np.abs(spacing - period))]
    if abs(worst / period - 1) > PERIOD_TOLERANCE:
        raise PowerError(f"reference edges {worst * 1e12:.1f} ps apart, against a period of {period * 1e12:.1f} ps")
    return edges


def cycle_means(time, value, edges):
    """Mean of value over each cycle between consecutive edges, by the trapezoid rule on the run's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise PowerError("time and value must be one-dimensional, equal and at least two long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise PowerError("time does not increase, or a sample is not finite")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise PowerError(f"the window {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns leaves the run")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
    return np.array(means)


def window_mean(time, value, edges):
    spans = np.diff(edges)
    return float(np.sum(cycle_means(time, value, edges) * spans) / np.sum(spans))


def powers(data, vdd, supply, node, ammeters, edges):
    """Supply power over the window, and each block's from its ammeter, in watts.

    supply is the supply source's current (ngspice's sign, negative while it delivers), node the
    supplied node's voltage, ammeters maps a block to the current of its zero-volt source in the
    direction of the block. The blocks must add up to the supply.
    """
    time = data["time"]
    total = vdd * window_mean(time, -data[supply], edges)
    if not total > 0:
        raise PowerError(f"the supply delivers {total * 1e3:.3f} mW; its current's sign is wrong")
    shares = {block: window_mean(time, data[node] * data[probe], edges) for block, probe in ammeters.items()}
    added = sum(shares.values())
    if abs(added - total) > SUM_TOLERANCE * total:
        raise PowerError(f"the blocks add up to {added * 1e3:.3f} mW, the supply delivers {total * 1e3:.3f} mW")
    return total, shares


def settling(time, current, edges, group=4):
    """Change of the mean current from the first to the last group of cycles in the window, as a share."""
    means = cycle_means(time, current, edges)
    if len(means) < 2 * group:
        raise PowerError(f"{len(means)} cycles, two groups of {group} needed")
    first, last = float(np.mean(means[:group])), float(np.mean(means[-group:]))
    return (last - first) / abs(first)


# the metered top level

def joined(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PowerError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def metered_top(text, name=METERED, top="risinj"):
    """The top level under a new name, each block's vdd behind its own zero-volt source.

    Returns the text and the ammeter of each block, named by the block's subcircuit.
    """
    lines = joined(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", top]]
    if len(heads) != 1:
        raise PowerError(f"{len(heads)} definitions of subcircuit {top}")
    first = heads[0]
    last = next((index for index in range(first, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if last is None:
        raise PowerError(f"subcircuit {top} has no .ends")
    ports = lines[first].split()[2:]
    if "vdd" not in ports:
        raise PowerError(f"subcircuit {top} has no port vdd")
    body, ammeters = [], {}
    for line in lines[first + 1:last]:
        tokens = line.split()
        if tokens[0][0].lower() == "x" and "vdd" in tokens[1:-1]:
            block = tokens[-1]
            if block in ammeters:
                raise PowerError(f"block {block} is placed twice")
            ammeters[block] = f"vi_{block}"
            body.append(f"vi_{block} vdd vdd_{block} 0")
            tokens = [tokens[0]] + [f"vdd_{block}" if token == "vdd" else token for token in tokens[1:-1]] + [block]
        elif "vdd" in tokens[1:]:
            raise PowerError(f"{tokens[0]} reaches vdd without a block's ammeter")
        body.append(" ".join(tokens))
    if not ammeters:
        raise PowerError(f"no block of {top} is supplied from vdd")
    out = [f"* {top} with an ammeter in each block's supply", f".subckt {name} {' '.join(ports)}"]
    out += body + [f".ends {name}"]
    return "\n".join(out) + "\n", ammeters


# the logic

def kit_pins(text):
    """Pins of each subcircuit defined in a SPICE text."""
    return {line.split()[1]: line.split()[2:] for line in joined(text) if line.lower().startswith(".subckt")}


def logic_ports(text, pins, name="risinj_ctrl"):
    """Role of each port of the logic's subcircuit: supply, ground, clock, reset_low, reset_high,
    status, output or input, and the kit cells it places."""
    lines = joined(text)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise PowerError(f"{len(heads)} definitions of subcircuit {name}")
    ports = lines[heads[0]].split()[2:]
    local = kit_pins(text)
    driven, cells = set(), set()
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        cell = tokens[-1]
        if cell in pins:
            cells.add(cell)
        elif cell not in local:
            raise PowerError(f"{tokens[0]} places {cell}, which is not a kit cell")
        order = pins.get(cell) or local[cell]
        nodes = tokens[1:-1]
        nodes = [node for node in nodes if "=" not in node]
        if len(nodes) != len(order):
            raise PowerError(f"{tokens[0]} gives {len(nodes)} nodes to {cell}, which has {len(order)} pins")
        driven.update(node for node, pin in zip(nodes, order) if pin in OUTPUT_PINS)
    else:
        raise PowerError(f"subcircuit {name} has no .ends")
    roles = {}
    for port in ports:
        key = port.lower()
        if key in SUPPLY_PORTS:
            roles[port] = "supply"
        elif key in GROUND_PORTS:
            roles[port] = "ground"
        elif port in driven:
            roles[port] = "output"
        elif key in CLOCK_PORTS:
            roles[port] = "clock"
        elif key in RESET_LOW_PORTS:
            roles[port] = "reset_low"
        elif key in RESET_HIGH_PORTS:
            roles[port] = "reset_high"
        elif key in STATUS_PORTS:
            roles[port] = "status"
        else:
            roles[port] = "input"
    for role in ("supply", "ground", "clock"):
        if list(roles.values()).count(role) != 1:
            raise PowerError(f"the logic has {list(roles.values()).count(role)} ports taken for its {role}")
    if not any(role.startswith("reset") for role in roles.values()):
        raise PowerError("the logic has no reset port")
    missing = [port for port in STATUS_PORTS if port not in {key.lower() for key, role in roles.items() if role == "status"}]
    if missing:
        raise PowerError(f"the logic takes no {', '.join(missing)}")
    return roles, cells


def logic_lines(roles, vdd, name="risinj_ctrl"):
    """Deck lines of the logic on its own ammeter, and the nets it takes from the deck."""
    nodes, sources, loads, taken = [], [], [], set()
    for port, role in roles.items():
        net = "logic_" + re.sub(r"\W", "_", port.lower())
        if role == "supply":
            net = "vdd_logic"
        elif role == "ground":
            net = "0"
        elif role == "clock":
            net = "clk_ctrl"
        elif role == "status":
            net = port.lower()
        elif role == "reset_low":
            sources.append(level(net, 0, vdd, RESET_RELEASE, 1))
        elif role == "reset_high":
            sources.append(level(net, 1, vdd, RESET_RELEASE, 0))
        elif role == "input":
            sources.append(level(net, 0, vdd))
        elif role == "output":
            loads.append(f"c{net} {net} 0 {OUTPUT_LOAD}")
        if role in ("clock", "status"):
            taken.add(net)
        nodes.append(net)
    lines = ["vi_logic vdd vdd_logic 0", f"xlogic {' '.join(nodes)} {name}"] + loads
    return lines + [line for text in sources for line in text.strip().splitlines()], taken


def renamed(text, cells, suffix):
    """The logic's netlist with each kit cell it places renamed to name + suffix."""
    lines = []
    for line in joined(text):
        tokens = line.split()
        if tokens[0][0] in "xX" and tokens[-1] in cells:
            tokens[-1] += suffix
        lines.append(" ".join(tokens))
    return "\n".join(lines) + "\n"


def with_logic(total, shares, logic_run):
    """The deck's supply power and shares with the logic run's: its ref_div4, which drives the logic,
    in place of the deck's, which drives a stand-in load, and the logic added."""
    if set(logic_run) != {"ref_div4", "logic"} or "ref_div4" not in shares or "logic" in shares:
        raise PowerError(f"the logic run gives {sorted(logic_run)} to a deck of {sorted(shares)}")
    total = total - shares["ref_div4"] + logic_run["ref_div4"] + logic_run["logic"]
    return total, dict(shares, **logic_run)


# the bench

def replay(name, time, value, resistance, tolerance=0.5e-3):
    """A source that repeats a recorded node voltage, through resistance, with the points where its
    slope bends by more than tolerance."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise PowerError(f"{name}: no waveform to repeat")
    if not np.all(np.isfinite(value)):
        raise PowerError(f"{name}: a recorded value is not finite")
    bend = np.abs(np.diff(value, 2)) > tolerance
    keep = np.concatenate([[True], bend | np.roll(bend, 1) | np.roll(bend, -1), [True]])
    points = [f"{t:.6e} {v:.5g}" for t, v in zip(time[keep], value[keep])]
    lines = [f"v{name} {name}_src 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines[-1] += ")"
    return lines + [f"r{name} {name}_src {name} {resistance:g}"]


class Bench:
    def __init__(self, folder, header_path, netlist, vdd, width, logic):
        self.folder, self.header, self.netlist, self.vdd, self.width = folder, header_path, netlist, vdd, width
        self.logic = logic
        self.figures, self.cpu = {}, {}

    def run(self, jobs):
        self.cpu.update(run_all(jobs, self.folder, self.width))
        return {name: Wave(self.folder / name, self.vdd) for name in jobs}

    def free(self, name, band, control):
        return {name: loop_deck(f"power bench, {name}", self.header, self.netlist, self.vdd, band, control,
                                BAND_STOP, FREE_PROBES)}

    # band nearest 4 GHz and the control that puts it there
    def tune(self):
        runs = {}

        def measure(band):
            runs[band] = self.run(self.free(f"band{band}", band, 0.0))[f"band{band}"]
            return runs[band].frequency(BAND_SKIP)

        self.band, found = walk_band(measure, TARGET, FIRST_BAND)
        zero = found[self.band]
        control = SECOND_CONTROL if zero < TARGET else -SECOND_CONTROL
        second = self.run(self.free("tune", self.band, control))["tune"]
        other = second.frequency(BAND_SKIP)
        if (other - zero) / control <= 0:
            raise PowerError(f"the frequency falls with the control in band {self.band}")
        self.control = control * (TARGET - zero) / (other - zero)

        # the run nearer the injection control places the reference
        self.free_hz = zero + (other - zero) * self.control / control
        self.placing = second if abs(self.control - control) < abs(self.control) else runs[self.band]
        near_hz = other if self.placing is second else zero
        self.tank = self.placing.tank() * near_hz / self.free_hz
        self.pad_lag = float(np.median(np.mod(self.placing.edges("v(ref)"), REF_PERIOD)))
        self.centre = self.placing.centre()
        self.figures.update({"band": self.band, "band_free_ghz": zero / 1e9, "control_mv": self.control * 1e3,
                             "kvco_mhz_per_v": (other - zero) / control / 1e6,
                             "pulse_centre_ps": self.centre * 1e12})

    def deck(self, top, ammeters):
        """The injection decks of loop_deck on the metered top level: rising tank crossing on the
        pulse centre, pump on and tracking."""
        delay = injection_placement(self.tank, RELEASE, self.centre + self.pad_lag, 0.0, REF_PERIOD)
        self.stop = RELEASE + (SETTLE_CYCLES + CYCLES + 1) * REF_PERIOD + STOP_MARGIN
        self.probes = (FREE_PROBES + ["v(out_p)", "v(out_n)", "v(xdut.vtune_p)", "v(xdut.vtune_n)", "v(vdd)", "i(vsup)"]
                       + [f"v({net})" for net in STATUS_PORTS] + [f"i(v.xdut.{source})" for source in ammeters.values()])
        decks = loop_deck("power, injection with tracking", self.header, self.netlist, self.vdd, self.band,
                          self.control, self.stop, self.probes, ref_delay=delay, inj_at=RELEASE - 1e-9, pump_at=0.0,
                          tracking=True)
        edits = [(f".include {TOP}\n", f".include {top}\n"), (" pol risinj\n", f" pol {METERED}\n")]
        for old, new in edits:
            if any(text.count(old) != 1 for text in decks):
                raise PowerError(f"a lock deck does not hold exactly one {old.strip()!r}")
            decks = [text.replace(old, new) for text in decks]
        return decks

    def logic_deck(self, data, start, stop):
        """The logic, clocked by a ref_div4 of its own from the deck's received reference, with the
        deck's status outputs on its inputs and both on their own ammeters, over the deck's run from
        start to stop."""
        text = LOGIC.read_text()
        library = Path(STDCELLS).read_text()
        roles, cells = logic_ports(text, kit_pins(library))
        lines, taken = logic_lines(roles, self.vdd)
        head = ["* risinj power bench, logic", f".include {self.header}", f".include {self.netlist}"]
        if not defines(netlist_text(self.netlist), "sky130_fd_sc_hd__dfrtp_1"):
            head.append(f".include {STDCELLS}")

        # the logic's cells on transistors of one model card per size, under names of their own
        try:
            models = SizedModels(self.header)
            sized = sized_cells(library, cells, models, SIZED)
        except ModelError as error:
            raise PowerError(f"sized models: {error}") from None
        kit = self.folder / "logic_kit.spice"
        kit.write_text("* the logic's kit cells on per-size transistor models\n" + models.text() + sized)
        logic = self.folder / "logic.spice"
        logic.write_text(renamed(text, cells, SIZED))
        head += [f".include {kit}", f".include {logic}"]
        self.figures["logic_cells"] = sum(1 for line in joined(text) if line[0] in "xX")
        self.figures["logic_sizes"] = len(models.sizes)

        body = ["vsup vdd_src 0 {vdd}", "rsup vdd_src vdd 0.2", "csup vdd 0 200p"]
        keep = data["time"] > start
        time = np.concatenate([[0.0], data["time"][keep] - start])

        def recorded(name):
            return np.concatenate([[np.interp(start, data["time"], data[name])], data[name][keep]])

        body += replay("refc", time, recorded("v(xdut.refc)"), REFC_SOURCE)
        body += ["cw_refc refc 0 20f", "vi_ref_div4 vdd vdd_ref_div4 0", "xrefdiv refc clk_ctrl vdd_ref_div4 0 ref_div4"]
        for net in sorted(taken - {"clk_ctrl"}):
            body += replay(net, time, recorded(f"v({net})"), STATUS_SOURCE)
        body += lines
        probes = ["v(vdd)", "i(vsup)", "i(vi_ref_div4)", "i(vi_logic)", "v(clk_ctrl)"]
        tail = [".control", "set num_threads=1",
                f"tran {LOGIC_STEP:.3g} {stop - start:.6g} 0 {LOGIC_STEP:.3g}", "set wr_singlescale", "set wr_vecnames",
                "set numdgt=12", f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc", ".end"]
        texts = ["\n".join(head + body + [f".save {' '.join(probes)}", option] + tail) + "\n"
                 for option in LOGIC_SOLVERS]
        return texts, probes

    def logic_run(self, texts):
        """The logic deck on each solver in turn until one finishes; the CPU of every try."""
        cpu, failures = 0.0, {}
        for way, text in enumerate(texts):
            failures.clear()
            cpu += run_all({"logic": [text]}, self.folder, self.width, failures=failures).get("logic", 0.0)
            if not failures:
                self.figures["logic_solver"] = way
                return cpu
            log = self.folder / "logic" / "ngspice.log"
            log.rename(log.with_name(f"ngspice.solver{way}.log"))
        raise DeckError(failures["logic"])

    def measure(self):
        top_text, ammeters = metered_top(TOP.read_text())
        self.folder.mkdir(parents=True, exist_ok=True)
        top = self.folder / f"{METERED}.spice"
        top.write_text(top_text)
        self.cpu.update(run_all({"power": self.deck(top, ammeters)}, self.folder, self.width))

        data = read_wave(self.folder / "power/wave.txt", ["time"] + self.probes)
        time = data["time"]
        ref = crossings(time, data["v(ref)"], self.vdd / 2)
        edges = window_edges(ref, REF_PERIOD, CYCLES, self.stop)

        # locked and settled over the window
        tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
        out = crossings(time, data["v(out_p)"] - data["v(out_n)"], 0.0)
        counts = counts_per_cycle(ref, out, edges[0] - 1e-12, CYCLES)
        errors = tank_errors(edges[:-1], crossings(time, tank, 0.0), crossings(time, tank, 0.0, False), self.centre,
                             OUT_PERIOD)
        self.figures["count_min"], self.figures["count_max"] = int(counts.min()), int(counts.max())
        self.figures["lock_error_ps"] = float(np.mean(errors)) * 1e12
        self.figures["lock_spread_ps"] = float(np.ptp(errors)) * 1e12
        self.figures["window_start_ns"] = edges[0] * 1e9
        self.figures["settle_pct"] = 100 * settling(time, -data["i(vsup)"], edges)

        meters = {block: f"i(v.xdut.{source})" for block, source in ammeters.items()}
        total, shares = powers(data, self.vdd, "i(vsup)", "v(vdd)", meters, edges)
        self.figures["deck_mw"] = total * 1e3
        self.figures["deck_ref_div4_mw"] = shares["ref_div4"] * 1e3

        if self.logic:
            start = edges[-LOGIC_CYCLES - 1] - LOGIC_LEAD
            if start < 0:
                raise PowerError(f"the deck's window starts {edges[0] * 1e9:.2f} ns in, too early for the logic run")
            texts, probes = self.logic_deck(data, start, edges[-1] + STOP_MARGIN)
            self.cpu["logic"] = self.logic_run(texts)
            logic = read_wave(self.folder / "logic/wave.txt", ["time"] + probes)
            window = edges[-LOGIC_CYCLES - 1:] - start
            clock = crossings(logic["time"], logic["v(clk_ctrl)"], self.vdd / 2)
            if np.count_nonzero((clock > window[0]) & (clock < window[-1])) != LOGIC_CYCLES // 4:
                raise PowerError("clk_ctrl of the logic run does not divide the reference by four in its window")
            part, split = powers(logic, self.vdd, "i(vsup)", "v(vdd)",
                                 {"ref_div4": "i(vi_ref_div4)", "logic": "i(vi_logic)"}, window)
            self.figures["logic_run_mw"] = part * 1e3
            total, shares = with_logic(total, shares, split)

        self.figures["supply_ma"] = total / self.vdd * 1e3
        self.figures["total_mw"] = total * 1e3
        for block, value in shares.items():
            self.figures[f"{block}_mw"] = value * 1e3
        self.figures["blocks_sum_mw"] = sum(shares.values()) * 1e3

        if not np.all(counts == 16):
            raise PowerError(f"not in injection lock: {counts.min()} to {counts.max()} output cycles a reference cycle")
        if np.ptp(errors) > LOCK_SPREAD:
            raise PowerError(f"the tank moves by {np.ptp(errors) * 1e12:.2f} ps over the window")
        if abs(self.figures["settle_pct"]) > 100 * SETTLE_TOLERANCE:
            raise PowerError(f"the supply current changes by {self.figures['settle_pct']:.2f}% over the window")


def main():
    parser = argparse.ArgumentParser(description="signoff runs it with no arguments; the options serve design work")
    parser.add_argument("--corner", help="a plain run at this corner, outside signoff")
    parser.add_argument("--folder", default="build/run/pwr", help="run folder of a plain run")
    parser.add_argument("--width", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--no-logic", action="store_true", help="leave the logic out; the bench then fails")
    options = parser.parse_args()

    if options.corner:
        folder = Path(options.folder).resolve() / options.corner
        header_path, netlist, vdd = header(options.corner, folder)
    else:
        header_path, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])

    bench = Bench(folder, header_path, netlist, vdd, options.width, not options.no_logic)
    failed = None
    try:
        if bench.logic and not LOGIC.exists():
            raise PowerError(f"no logic netlist {LOGIC.relative_to(ROOT)}; run make netlists")
        bench.tune()
        bench.measure()
    except (PowerError, BenchError, DeckError, WaveError, PlacementError, DetectorError, OSError) as error:
        failed = f"{type(error).__name__}: {error}"
    if not bench.logic and not failed:
        failed = "the logic was left out"

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    # children covers ngspice runs that failed as well
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    if failed:
        print(f"pwr bench: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
