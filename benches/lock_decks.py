"""Decks of the lock benches, and running them side by side."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from risinj.netlist import SPICEINIT, defines, netlist_text, reference_pwl  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
UPPER = ["spice/coil.spice", "spice/osc.spice", "spice/div16.spice", "spice/risinj.spice"]
SETTLE = "benches/behav/settle.spice"

REF_PERIOD = 4e-9
STEP = 5e-12

CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.71, 125, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}


class DeckError(Exception):
    pass


def header(corner, folder):
    """Model header and cell netlist of a plain run, laid out as signoff lays them out."""
    process, vdd, temp, res, cap = CORNERS[corner]
    models = PDK_ROOT / "sky130A/libs.tech/combined"
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/continuous/parameters_fet_{process}.spice",
             f".include {models}/continuous/parameters_res_{res}.spice",
             f".include {models}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {models}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
              f".include {models}/rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    if not cells:
        raise DeckError("no netlists in build/xschem, run make netlists")
    text = [f".include {STDCELLS}"] + [f".include {path}" for path in cells]
    (folder / "cells.spice").write_text("\n".join(text) + "\n")
    return folder / "header.spice", folder / "cells.spice", vdd


def level(name, value, vdd, at=None, after=None):
    """A control input from a source through 1 kOhm, with a 100 ps edge at time at."""
    start = vdd if value else 0.0
    if at is None:
        wave = f"dc {start}"
    else:
        end = vdd if after else 0.0
        wave = f"pwl(0 {start} {at:.6g} {start} {at + 100e-12:.6g} {end})"
    return f"v{name} {name}_src 0 {wave}\nr{name} {name}_src {name} 1k\n"


def loop_deck(title, header, netlist, vdd, band, control, stop, probes, ref_delay=0.0,
              ref_period=REF_PERIOD, inj_at=None, pump_at=None, tracking=False, behav=None, step=STEP,
              ref_edges=None, phase=False):
    """One run of the loop: the whole deck, or with behav the settling deck of the given fit, with
    phase its acquisition deck in phase.

    inj_at and pump_at are the times at which inj_en and pump_en rise; None keeps them low, and a
    pump_at of zero holds pump_en high from the operating point on.
    """
    lines = [f"* risinj lock bench, {title}", f".include {header}", f".include {netlist}"]
    if not defines(netlist_text(netlist), "sky130_fd_sc_hd__dfrtp_1"):
        lines.append(f".include {STDCELLS}")
    if behav is None:
        lines += [f".include {ROOT / path}" for path in UPPER]
        top, extra = "risinj", " lock_smp"
    else:
        lines += [f".include {ROOT / 'spice/coil.spice'}", f".include {ROOT / SETTLE}"]
        lines += [f".param {name}={value:.9g}" for name, value in behav.items()]
        top, extra = ("risinj_phase" if phase else "risinj_settle"), ""
    lines += [
        "vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd 0.2",
        "csup vdd 0 200p",
        (f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 50p 50p {ref_period / 2 - 50e-12:.6g} {ref_period:.6g})"
         if ref_edges is None else f"vref ref_src 0 pwl({reference_pwl(ref_edges, ref_period, vdd, stop)})"),
        "rref ref_src ref 50",
        level("en", 1, vdd),
        level("band0", band & 1, vdd), level("band1", band >> 1 & 1, vdd), level("band2", band >> 2 & 1, vdd),
        level("lf_preset", 0, vdd),
        level("pump_en", 0, vdd) if pump_at is None else level("pump_en", 1, vdd) if pump_at == 0 else
        level("pump_en", 0, vdd, pump_at, 1),
        level("mode_trk", int(tracking), vdd),
        level("inj_en", 0, vdd) if inj_at is None else level("inj_en", 0, vdd, inj_at, 1),
        level("gm_sel0", 1, vdd), level("gm_sel1", 0, vdd),
        "cout_p out_p 0 150f", "cout_n out_n 0 150f", "cclk clk_ctrl 0 50f",
        "cvthi vt_hi 0 5f", "cvtlo vt_lo 0 5f", "ctrkhi trk_hi 0 5f", "ctrklo trk_lo 0 5f",
        "cpol pol 0 5f",
        "xdut vdd 0 ref out_p out_n clk_ctrl en band0 band1 band2 lf_preset pump_en mode_trk",
        f"+ inj_en gm_sel0 gm_sel1 vt_hi vt_lo trk_hi trk_lo{extra} pol {top}",
    ]
    if behav is None:
        lines.append("clock lock_smp 0 5f")
    lines += [
        f".ic v(xdut.vtune_p)={vdd / 2 + control / 2:.5f} v(xdut.vtune_n)={vdd / 2 - control / 2:.5f}",
        f".ic v(xdut.xlpf.za)={vdd / 2 + control / 2:.5f} v(xdut.xlpf.zb)={vdd / 2 - control / 2:.5f}",
    ]
    head, tail = lines, [
        f".save {' '.join(probes)}",
        ".control",
        "set num_threads=1",
        f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        # six digits merge the short steps that ngspice takes late in a microsecond run
        "set numdgt=12",
        f"wrdata wave.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    if phase:
        # no tank to start, and nothing in the deck that the varactor model's range can break
        return ["\n".join(head + [".option method=trap klu"] + tail) + "\n"]
    ways = starts(behav["vct"] if behav else None)
    # last resort: the Sparse start with ten 10 ns steps of transient operating point, which band 5 at
    # ff_cold needs; the fallback stays bounded by count
    threads = tail.index("set num_threads=1") + 1
    bounded = tail[:threads] + ["optran 1 1 1 10n 100n 0"] + tail[threads:]
    return ["\n".join(head + lines + tail) + "\n" for lines in ways] + ["\n".join(head + ways[-1] + bounded) + "\n"]


def starts(middle=None):
    """Ways to start the oscillator, in the order tried when the operating point fails.

    A small kick is needed because the coil shorts a large one at dc. The whole deck's operating
    point is fragile (the varactor model's charge overflows when Newton's steps leave its range),
    and which way converges changes with band and corner, so the next one is tried only after the
    last failed. middle is the tank's common mode where it is known.
    """
    held = 0.55 if middle is None else middle
    guess = 0.53 if middle is None else middle
    pulse = [f".nodeset v(xdut.tank_p)={guess:.4f} v(xdut.tank_n)={guess:.4f}",
             "ikick xdut.tank_p xdut.tank_n pulse(0 1m 20p 20p 20p 60p 1)"]
    return [
        # held near its common mode (0.50 to 0.58 V over the corners), 40 mV apart
        [f".ic v(xdut.tank_p)={held + 0.02:.4f} v(xdut.tank_n)={held - 0.02:.4f}", ".option method=trap klu"],
        # guessed, with a current pulse across it
        pulse + [".option method=trap klu"],
        # held at 0.50 V, 40 mV apart
        [".ic v(xdut.tank_p)=0.5200 v(xdut.tank_n)=0.4800", ".option method=trap klu"],
        # guessed and pulsed, without the plain Newton step
        pulse + [".option method=trap klu noopiter"],
        # held as the first, on Sparse 1.3, where KLU finds the varactors' nodes singular
        [f".ic v(xdut.tank_p)={held + 0.02:.4f} v(xdut.tank_n)={held - 0.02:.4f}", ".option method=trap"],
    ]


def start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def op_failed(log):
    return any(text in log.lower() for text in ("op failed", "point failed", "could not be simulated"))


# a transient that gives up inside its first two steps never left the start
START_SPAN = 10e-12


KLU = re.compile(r"^(\.option\b.*?)\s+klu\b", re.IGNORECASE | re.MULTILINE)


def aborted(log):
    """The operating point or the transient gave up."""
    return start_failed(log) or "simulation(s) aborted" in log or "timestep too small" in log.lower()


def start_failed(log):
    """The operating point failed, or the transient stopped before START_SPAN."""
    if op_failed(log):
        return True
    stops = re.findall(r"timestep too small; time = ([^,\s]+)", log, re.IGNORECASE)
    return any(float(time) < START_SPAN for time in stops)


def run_all(jobs, folder, width=2, ways=None, failures=None):
    """Run the decks, at most width at once, one ngspice thread each. Each job is a list of decks,
    one for each way of starting. A run on KLU that gives up is run again on Sparse from the same start,
    and the next way is run only when the last failed at its start.

    Returns the CPU seconds of each job, all its tries together, and records in ways the start
    that ran. A failed run raises DeckError after all have ended, or with failures given is
    entered there by name and the others are returned.
    """
    waiting = [(name, decks, 0) for name, decks in jobs.items()]
    running, cpu, failed = {}, {}, []
    while waiting or running:
        while waiting and len(running) < width:
            name, decks, way = waiting.pop(0)
            running[os.fspath(name)] = (start(folder / name, decks[way]), decks, way)
        pid, status, usage = os.wait4(-1, 0)
        name = next((key for key, (process, _, _) in running.items() if process.pid == pid), None)
        if name is None:
            continue
        process, decks, way = running.pop(name)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[name] = cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        log = (folder / name / "ngspice.log").read_text(errors="replace")
        if aborted(log) and KLU.search(decks[way]):
            # the same start once more on Sparse, so that a twin's comparison keeps its start
            (folder / name / f"ngspice.klu{way}.log").write_text(log)
            decks = decks[:way] + [KLU.sub(r"\1", decks[way])] + decks[way + 1:]
            waiting.insert(0, (name, decks, way))
            continue
        if start_failed(log) and way + 1 < len(decks):
            (folder / name / f"ngspice.start{way}.log").write_text(log)
            waiting.insert(0, (name, decks, way + 1))
            continue
        if ways is not None:
            ways[name] = way
        if (process.returncode != 0 or "simulation(s) aborted" in log or "Timestep too small" in log
                or op_failed(log) or not (folder / name / "wave.txt").exists()):
            failed.append(f"{name} (exit {process.returncode}, see {folder / name / 'ngspice.log'})")
            if failures is not None:
                failures[name] = failed[-1]
    if failed and failures is None:
        raise DeckError("ngspice failed: " + ", ".join(failed))
    return cpu
