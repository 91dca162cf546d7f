#!/usr/bin/env python3
"""Detector and pump bench: static timing offset of the sampler and the tracking pump."""

import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from risinj.detector import DetectorError, analyse, read_sweep, tank_level, walk_band  # noqa: E402
from risinj.wave import WaveError, read_wrdata  # noqa: E402
from risinj.netlist import (STDCELLS, DeckError, defines, input_stage, netlist_text, oscillator_head,  # noqa: E402
                            subckt, write_spiceinit)


F_TANK = 4e9
REF_PERIOD = 4e-9
REF_DELAY = 0.5e-9
# free-running runs of the real oscillator give the stand-in tank its swing and common mode at
# the band nearest 4 GHz; they end before the second strobe
OSC_STOP = 4e-9
OSC_FROM = 2.5e-9
# the band nearest 4 GHz at tt; the search walks from it one band at a time
OSC_FIRST = 4
TANK_SOURCE = 50
# tank crossing against the pulse centre at the three points (ps)
PHASES = (-4.0, 0.0, 4.0)
# each point reads its three hold phases from the first after its phase step
CYCLES = 3
SKIP = 0
# a first segment at the centre lets the held common mode settle before the points
WARM_CYCLES = 10
# the first pulse has ended by then at every corner; the step is fixed, so its centre is the same
# as in a longer run
PULSE_STOP = REF_DELAY + REF_PERIOD / 4
# each segment is read up to the end of the hold phase that the next segment's phase step cuts
TAIL = 1.85e-9
# held voltage range of the pump sweep (V), in SWEEP_STEPS steps either side
SWEEP = 0.16
SWEEP_STEPS = 8
STEP = 5e-12
PROBES = ["v(inj_g)", "v(vs_p)", "v(vs_n)"]


def fail(message):
    print(f"det bench: {message}", file=sys.stderr)
    sys.exit(1)


# ways of finding the oscillator's operating point, the next tried only when the last one's Newton
# steps left the varactor model's range (design note on the start kick)
OSC_STARTS = ([".option method=trap klu"],
              [".option method=trap klu", ".nodeset v(tank_p)=0.53 v(tank_n)=0.53"],
              [".option method=trap", ".nodeset v(tank_p)=0.53 v(tank_n)=0.53"])
START_FAILED = r"out of range|Transient op failed|operating point could not be simulated"


def osc_deck(header, netlist, text, band, way=0):
    lines = oscillator_head("* det bench: the free-running oscillator with its loop loads, injection off",
                            header, netlist, text)
    lines += OSC_STARTS[way] + [
              "",
              "vsup vdd 0 {vdd}",
              "vgnd vss 0 0",
              "",
              f"vref refsrc vss pulse(0 {{vdd}} {REF_DELAY:.4g} 50p 50p {REF_PERIOD / 2 - 50e-12:.4g} {REF_PERIOD:.4g})",
              "rref refsrc ref 50",
              "xrx ref refc vdd vss ref_rx",
              "cw_refc refc vss 20f",
              "ven ensrc vss {vdd}", "ren ensrc en 1k",
              "vinjen injsrc vss 0", "rinjen injsrc inj_en 1k",
              "xbias en vbn vbp vcm vdd vss bias",
              "xpg refc inj_en inj_g trk pcap vdd vss pulse_gen",
              "",
              "* control at the tuning network's centre, band through 1 kohm",
              "rtp vcm vtune_p 2k", "rtn vcm vtune_n 2k"]
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"vb{bit} b{bit}src vss {level}", f"rb{bit} b{bit}src band{bit} 1k"]
    lines += ["xosc tank_p tank_n vtune_p vtune_n band0 band1 band2 inj_g vbp en vdd vss osc",
              "",
              "* tank loads of the loop",
              "xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf",
              "xckl ck_p vss vss vdd vdd ckl sky130_fd_sc_hd__inv_1",
              "xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler",
              "cvs_p vs_p vss 20f", "cvs_n vs_n vss 20f", "cpol pol vss 5f"]
    if defines(text, "cml_buf"):
        lines += ["xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf",
                  "cout_p out_p vss 150f", "cout_n out_n vss 150f"]
    else:
        lines += ["* cml_buf stand-in: its input pair", "ccml_p tank_p vss 25f", "ccml_n tank_n vss 25f"]
    lines += ["cw_injg inj_g vss 8f", "cw_trk trk vss 6f", "cw_ckp ck_p vss 6f", "cw_ckn ck_n vss 6f",
              "cw_vtp vtune_p vss 15f", "cw_vtn vtune_n vss 15f", "cw_vcm vcm vss 20f",
              "",
              "* start-up kick",
              "ikick tank_p tank_n pulse(0 1m 20p 20p 20p 60p 1)",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:g} {OSC_STOP:g} 0 {STEP:g}",
              "wrdata tank.txt v(tank_p) v(tank_n)",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run_ngspice(folder, deck_name, log_name, retry=False):
    """The run's log. With retry, a run whose operating point left the model's range returns None."""
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log_name}")
    if retry and re.search(START_FAILED, log):
        return None
    # gmin stepping may fail and source stepping still converge, so only hard errors count
    if re.search(r"^\s*Error\b|no such vector|timestep too small|simulation\(s\) aborted", log, re.M | re.I):
        fail(f"ngspice reported an error, see {log_name}")
    return log


def tank_runs(header, netlist, text, folder):
    """Swing and common mode of the free-running tank at the band nearest F_TANK."""

    def measure(band):
        wave_path = os.path.join(folder, "tank.txt")
        for way in range(len(OSC_STARTS)):
            name = f"osc_b{band}.sp"
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(osc_deck(header, netlist, text, band, way))
            if os.path.exists(wave_path):
                os.remove(wave_path)
            log = run_ngspice(folder, name, f"osc_b{band}.log", way + 1 < len(OSC_STARTS))
            if log is not None:
                break
            os.replace(os.path.join(folder, f"osc_b{band}.log"), os.path.join(folder, f"osc_b{band}.start{way}.log"))
        try:
            return tank_level(read_wrdata(wave_path), OSC_FROM)
        except (DetectorError, WaveError) as error:
            fail(f"band {band}: {error}")

    levels = {}

    def frequency(band):
        levels[band] = measure(band)
        return levels[band]["freq"]

    try:
        chosen, _ = walk_band(frequency, F_TANK, OSC_FIRST)
    except DetectorError as error:
        fail(str(error))
    return chosen, levels[chosen]


def boundaries(cycles_a_point=CYCLES):
    """Segment edges: the warm-up segment, then one for each phase point, in mid-hold."""
    edges = [0.0]
    cycles = 0
    for count in [WARM_CYCLES] + [cycles_a_point] * len(PHASES):
        cycles += count
        edges.append(REF_DELAY + 2.5e-9 + (cycles - 1) * REF_PERIOD)
    return edges


def phase_source(cycles_a_point):
    edges = boundaries(cycles_a_point)
    points = ["0 {ph0}"]
    for index, edge in enumerate(edges[1:-1]):
        points += [f"{edge:.5e} {{ph{index}}}", f"{edge + 10e-12:.5e} {{ph{index + 1}}}"]
    return f"vph phase vss pwl({' '.join(points)})"


def circuit(header, netlist, text, swing, common, klu=True, cycles_a_point=CYCLES, pump="cpump",
            title="* det bench: ref_rx, pulse_gen, sampler and cpump on a sinusoidal tank"):
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"']
    if not defines(text, "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{STDCELLS}"')
    lines += [
        f".param amp={swing / 2:.4f} vcmt={common:.4f} " + " ".join(f"ph{k}=0" for k in range(len(PHASES) + 1)),
        ".option method=trap klu" if klu else ".option method=trap",
        "",
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        "",
        "* reference from a 50 ohm source",
        f"vref refsrc vss pulse(0 {{vdd}} {REF_DELAY:.4g} 50p 50p {REF_PERIOD / 2 - 50e-12:.4g} {REF_PERIOD:.4g})",
        "rref refsrc ref 50",
        "xrx ref refc vdd vss ref_rx",
        "",
        "* refc loads: the clock pins of pfd, lock_smp and ref_div4, one kit inverter each",
        "xrl1 refc vss vss vdd vdd rl1 sky130_fd_sc_hd__inv_1",
        "xrl2 refc vss vss vdd vdd rl2 sky130_fd_sc_hd__inv_1",
        "xrl3 refc vss vss vdd vdd rl3 sky130_fd_sc_hd__inv_1",
        "xrl4 refc vss vss vdd vdd rl4 sky130_fd_sc_hd__inv_1",
        "",
        "* pfd outputs idle, as between reference edges in lock",
        "vup upsrc vss 0", "rup upsrc up 1k",
        "vupb upbsrc vss {vdd}", "rupb upbsrc upb 1k",
        "vdn dnsrc vss 0", "rdn dnsrc dn 1k",
        "vdnb dnbsrc vss {vdd}", "rdnb dnbsrc dnb 1k",
        "",
        "* controls through 1 kohm",
        "ven ensrc vss {vdd}", "ren ensrc en 1k",
        "vinjen injsrc vss {vdd}", "rinjen injsrc inj_en 1k",
        "vmode modesrc vss {vdd}", "rmode modesrc mode_trk 1k",
        "vpen pensrc vss {vdd}", "rpen pensrc pump_en 1k",
        "vsel0 sel0src vss {vdd}", "rsel0 sel0src gm_sel0 1k",
        "vsel1 sel1src vss 0", "rsel1 sel1src gm_sel1 1k",
        "",
        "xbias en vbn vbp vcm vdd vss bias",
        "xpg refc inj_en inj_g trk pcap vdd vss pulse_gen",
        "",
        "* tank: differential sinusoid from a resistive source; its phase (radians) steps between",
        "* the segments in mid-hold, the rising crossing falls at phase / (2 pi f)",
        phase_source(cycles_a_point),
        f"btp tpsrc vss v = {{vcmt}} + {{amp}}*sin({2 * np.pi * F_TANK:.10e}*time - v(phase))",
        f"btn tnsrc vss v = {{vcmt}} - {{amp}}*sin({2 * np.pi * F_TANK:.10e}*time - v(phase))",
        f"rtp tpsrc tank_p {TANK_SOURCE}",
        f"rtn tnsrc tank_n {TANK_SOURCE}",
        "",
        "* the injection switch on a copy of the tank, so its gate sees the tank swing",
        "* without shorting the sampler's input",
        f"rsp tpsrc swp {TANK_SOURCE}",
        f"rsn tnsrc swn {TANK_SOURCE}",
        "xinj swp swn inj_g vss inj_switch",
        "",
        "* tank loads of the loop: tank_buf into the first divider stage, the sampler",
        "xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf",
        "* divider clock pin, a kit inverter",
        "xckl ck_p vss vss vdd vdd ckl sky130_fd_sc_hd__inv_1",
        "xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler",
        "cpol pol vss 5f",
        "",
        f"xpump up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd vss {pump}",
        "",
        "* control nodes held at vcm, the ammeters read the pump's output current",
        "ehp hp vss vcm vss 1",
        "ehn hn vss vcm vss 1",
        "vmp hp vtune_p 0",
        "vmn hn vtune_n 0",
        "",
        "* held nodes forced only for the pump's DC sweep",
        "vcmf cmsrc vss {vcmt}",
        "vdf dsrc vss 0",
        "bfp fpsrc vss v = v(cmsrc) + v(dsrc)/2",
        "bfn fnsrc vss v = v(cmsrc) - v(dsrc)/2",
        "rfp fpsrc vs_p 1e14",
        "rfn fnsrc vs_n 1e14",
        "",
        "* wire loads as in the top level",
        "cw_rl1 rl1 vss 1f", "cw_rl2 rl2 vss 1f", "cw_rl3 rl3 vss 1f", "cw_rl4 rl4 vss 1f", "cw_ckl ckl vss 1f",
        "cw_refc refc vss 20f", "cw_injg inj_g vss 8f", "cw_trk trk vss 6f",
        "cw_ckp ck_p vss 6f", "cw_ckn ck_n vss 6f",
        "cw_up up vss 4f", "cw_upb upb vss 4f", "cw_dn dn vss 4f", "cw_dnb dnb vss 4f",
        "cw_vsp vs_p vss 3f", "cw_vsn vs_n vss 3f", "cw_vtp vtune_p vss 15f", "cw_vtn vtune_n vss 15f",
        "cw_vcm vcm vss 20f",
        "",
        "* held nodes start balanced at the tank's common mode. They float at the operating point,",
        "* where .ic does not hold them, so a current pulls them there until the first step is taken",
        "bicp vs_p vss i = (time < 20p) ? (v(vs_p) - {vcmt})*1m : 0",
        "bicn vs_n vss i = (time < 20p) ? (v(vs_n) - {vcmt})*1m : 0",
        ""]
    return lines


# the operating point can leave the polarity latch either way, and a first hold chopped the wrong way
# dies out only over many cycles, so the latch starts low, its state in the first lock state
LATCH_START = ["* polarity latch started low",
               "bpol xsampler.pol_s vss i = (time < 20p) ? v(xsampler.pol_s)*1m : 0",
               ""]

CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]
END = ["quit", ".endc", ".end", ""]


def transient_lines(cycles_a_point=CYCLES):
    """Control lines of the pulse-centre run and the main run, up to the held common mode."""
    stop = boundaries(cycles_a_point)[-1] + TAIL
    lines = [
        "* pulse centre from the first reference edge",
        f"tran {STEP:g} {PULSE_STOP:.4g} 0 {STEP:g}",
        "let half = v(vdd)[0]/2",
        "meas tran inj_rise when v(inj_g)=$&half rise=1",
        "meas tran inj_fall when v(inj_g)=$&half fall=1",
        "let centre = (inj_rise + inj_fall)/2",
        "set centre = \"$&centre\"",
        "echo \"centre = $centre\"",
        "destroy all",
    ]
    # the segments in one run, each crossing placed at the centre plus its phase
    for index, phase in enumerate((0.0,) + PHASES):
        lines += [f"let phv = {2 * np.pi * F_TANK:.10e} * ($centre + {phase * 1e-12:.4g})",
                  "set phs = \"$&phv\"",
                  f"alterparam ph{index} = $phs"]
    # keep the reset although it parses the deck again, because without it the main run's operating
    # point starts from the pulse-centre run's solution and the pump sweep can then fail
    lines += ["reset",
              f"tran {STEP:g} {stop:.4g} 0 {STEP:g}",
              f"wrdata points.txt {' '.join(PROBES)}",
              "meas tran cm_p avg v(vs_p)",
              "meas tran cm_n avg v(vs_n)",
              "let cmv = (cm_p + cm_n)/2",
              "echo \"held_cm = $&cmv\""]
    return lines


def sweep_lines(level="$&cmv"):
    """Control lines of the pump alone: held nodes forced about level, then the pump held."""
    return [f"alter vcmf dc = {level}",
            "alter rfp = 1",
            "alter rfn = 1",
            # KLU fails Newton, gmin and source stepping on some sweep points (design note on the
            # detector bench's CPU time), Sparse 1.3 solves them
            "option sparse",
            "option gminsteps=100",
            f"dc vdf {-SWEEP:g} {SWEEP:g} {SWEEP / SWEEP_STEPS:g}",
            "wrdata sweep.txt v(dsrc) i(vmp) i(vmn)",
            "alter vpen dc = 0",
            "op",
            "echo \"leak_p = $&i(vmp)\"",
            "echo \"leak_n = $&i(vmn)\""]


def deck(header, netlist, text, swing, common, klu=True, cycles_a_point=CYCLES):
    """The whole bench in one deck: the main run, then the pump's sweep on the same circuit."""
    return "\n".join(circuit(header, netlist, text, swing, common, klu, cycles_a_point)
                     + CONTROL + transient_lines(cycles_a_point) + sweep_lines() + END)


def parse_log(log):
    values = {}
    for key in ("leak_p", "leak_n", "centre", "held_cm"):
        found = re.findall(rf"^{key} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise DetectorError(f"{key} is not in the log once ({len(found)} times)")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise DetectorError(f"{key} = {found[0]} is not a number") from None
    return values


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")
    text = netlist_text(netlist)

    write_spiceinit(folder)
    for name in ["points.txt", "sweep.txt"]:
        name = os.path.join(folder, name)
        if os.path.exists(name):
            os.remove(name)

    start = time.process_time()
    band, level = tank_runs(header, netlist, text, folder)
    try:
        stage = input_stage(text, "cpump", ("vs_p", "vs_n"), "cpump_input")
        _, _, sampler = subckt(text, "sampler")
    except DeckError as error:
        fail(str(error))
    if not any("pol_s" in line.split()[1:] for line in sampler):
        fail("the sampler has no node pol_s to start its polarity latch from")

    # the main run takes the pump's input stage alone, because nothing else in cpump reaches the held
    # nodes while the pump's outputs are held. The sweep runs on the whole deck, where the pump keeps
    # its own mismatch draws.
    # KLU fails the deck's operating point in some mismatch samples, where Sparse 1.3 solves it
    # (design note on the pump sweep), so such a sample runs again on Sparse 1.3
    swing, common = level["swing"], level["common"]
    for klu in (True, False):
        with open(os.path.join(folder, "det.sp"), "w") as handle:
            handle.write("\n".join(circuit(header, netlist, text, swing, common, klu, pump="cpump_input")
                                   + LATCH_START + [stage, ""] + CONTROL + transient_lines() + END))
        log = run_ngspice(folder, "det.sp", "det.log", klu)
        if log is not None:
            break
        os.replace(os.path.join(folder, "det.log"), os.path.join(folder, "det.klu.log"))
    # the level as printed, which is what $&cmv gave the sweep in one deck
    held = re.findall(r"^held_cm = (\S+)\s*$", log, re.M)
    if len(held) != 1:
        fail("held_cm is not in det.log once")
    with open(os.path.join(folder, "pump.sp"), "w") as handle:
        handle.write("\n".join(circuit(header, netlist, text, swing, common, klu,
                                       title="* det bench: the pump's DC sweep with the held nodes forced")
                               + CONTROL + sweep_lines(held[0]) + END))
    log += run_ngspice(folder, "pump.sp", "pump.log")
    cpu = time.process_time() - start + sum(os.times()[2:4])

    try:
        values = parse_log(log)
        wave = read_wrdata(os.path.join(folder, "points.txt"))
        edges = boundaries()
        points = []
        for begin, end in zip(edges[1:-1], edges[2:]):
            keep = (wave["time"] >= begin) & (wave["time"] <= end + TAIL)
            points.append({key: column[keep] for key, column in wave.items()})
        tank_times = [values["centre"] + phase * 1e-12 for phase in PHASES]
        sweep = read_sweep(os.path.join(folder, "sweep.txt"))
        pump = -(sweep["i(vmp)"] - sweep["i(vmn)"]) / 2
        figures = analyse(points, tank_times,
                          REF_PERIOD, F_TANK, (sweep["v(dsrc)"], pump),
                          -(values["leak_p"] - values["leak_n"]) / 2, vdd, SKIP)
    except (DetectorError, WaveError, KeyError) as error:
        fail(str(error))
    figures["cpu_s"] = cpu
    figures["held_cm"] = values["held_cm"]
    figures["tank_band"] = band
    figures["tank_swing_v"] = level["swing"]
    figures["tank_common_v"] = level["common"]

    for key in ("offset_ps", "slope_mv_per_ps", "gain_na_per_ps", "leak_na", "leak_ps",
                "sampler_offset_ps", "pump_offset_ps", "gm_us", "settle_ratio", "held_mv_at_centre", "held_cm",
                "tank_band", "tank_swing_v", "tank_common_v", "cpu_s"):
        print(f"{key} = {figures[key]:.4g}")


if __name__ == "__main__":
    main()
