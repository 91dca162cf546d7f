#!/usr/bin/env python3
"""Oscillator bench: every band over the control range, with every load on the tank."""

import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from risinj.tuning import SEARCH_WINDOW, TRACK_LIMIT, TuningError, summarize  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402
from risinj.netlist import DeckError, defines, netlist_text, oscillator_head, run_deck  # noqa: E402

BANDS = range(8)
VTUNES = (-TRACK_LIMIT, -SEARCH_WINDOW, 0.0, SEARCH_WINDOW, TRACK_LIMIT)
# one trk period after settling, so the sampler loads the tank at its real rate
SETTLE = 4e-9
STOP = 8e-9


def fail(message):
    print(f"osc bench: {message}", file=sys.stderr)
    sys.exit(1)


def loads(text):
    """Tank loads: the real cells where the netlist has them, else their stand-ins."""
    lines = []
    if defines(text, "tank_buf"):
        lines += ["xtankbuf tank_p tank_n ck_p ck_n vdd vss tank_buf",
                  "cdiv ck_p vss 6f"]
    else:
        lines += ["* tank_buf stand-in: its ac-coupled inverter inputs",
                  "ctb_p tank_p vss 15f", "ctb_n tank_n vss 15f"]
        if defines(text, "sampler"):
            lines += ["vckn ckn_src vss pulse(0 {vdd} 62p 20p 20p 105p 250p)",
                      "rckn ckn_src ck_n 200"]
    if defines(text, "cml_buf"):
        lines += ["xcml tank_p tank_n out_p out_n vbn en vdd vss cml_buf",
                  "cout_p out_p vss 150f", "cout_n out_n vss 150f",
                  "ibn vdd vbn 20u",
                  "xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1"]
    else:
        lines += ["* cml_buf stand-in: its input pair", "ccml_p tank_p vss 25f", "ccml_n tank_n vss 25f"]
    lines += ["vtrk trk_src vss pulse(0 {vdd} 1n 20p 20p 30p 4n)", "rtrk trk_src trk 200"]
    if defines(text, "sampler"):
        lines += ["vpcap pcap_src vss pulse(0 {vdd} 0.93n 20p 20p 100p 4n)", "rpcap pcap_src pcap 200",
                  "xsampler tank_p tank_n trk pcap ck_n vs_p vs_n pol vdd vss sampler",
                  "cvs_p vs_p vss 20f", "cvs_n vs_n vss 20f", "cpol pol vss 5f"]
    else:
        lines += ["* sampler stand-in: 10 fF hold capacitors through their switches",
                  "xsw_p tank_p trk hold_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1",
                  "xsw_n tank_n trk hold_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1",
                  "chold_p hold_p vss 10f", "chold_n hold_n vss 10f"]
    return lines


def controls():
    """The oscillator and its control inputs, each through a source impedance."""
    return ["* controls through their source impedance",
            "ven en_src vss {vdd}", "ren en_src en 1k",
            "vtp vtp_src vss {vdd/2+dv}", "rtp vtp_src vtune_p 2k",
            "vtn vtn_src vss {vdd/2-dv}", "rtn vtn_src vtune_n 2k",
            "vb0 b0_src vss {b0*vdd}", "rb0 b0_src band0 1k",
            "vb1 b1_src vss {b1*vdd}", "rb1 b1_src band1 1k",
            "vb2 b2_src vss {b2*vdd}", "rb2 b2_src band2 1k",
            "vinj inj_src vss 0", "rinj inj_src inj_g 100",
            "",
            "xosc tank_p tank_n vtune_p vtune_n band0 band1 band2 inj_g vbp en vdd vss osc"]


def deck(header, netlist, text, runs):
    lines = oscillator_head("* osc bench", header, netlist, text)
    lines += [".param b0=0 b1=0 b2=0 dv=0",
              ".option method=trap",
              "",
              "* supplies",
              "vsup vdd 0 {vdd}",
              "vgnd vss 0 0",
              "",
              "* bias stand-in: 20 uA into a pfet at the bias density",
              "ibp vbp vss 20u",
              "xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1",
              ""] + controls() + [""]
    lines += loads(text)
    lines += ["",
              "* start-up kick, a short current pulse across the tank",
              "ikick tank_p tank_n pulse(0 1m 20p 20p 20p 60p 1)",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(tank_p) v(tank_n) l.xosc.xcoil.l1#branch l.xosc.xcoil.l2#branch"]
    for name, band, vtune in runs:
        # alterparam takes one parameter a line
        lines += [f"alterparam b{bit}={(band >> bit) & 1}" for bit in range(3)]
        lines += [f"alterparam dv={vtune}",
                  "reset",
                  f"tran 5p {STOP:g} 0 5p",
                  f"wrdata {name} v(tank_p) v(tank_n) l.xosc.xcoil.l1#branch l.xosc.xcoil.l2#branch",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def plot(rows, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    for band, vtune, freq in rows:
        curves.setdefault(band, []).append((2 * vtune, freq))
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, linewidth=1, label=str(band))
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.axvspan(-0.26, 0.26, color="0.8", alpha=0.4, zorder=0)
    axes.set_xlabel("vtune_p - vtune_n (V)", fontsize=8)
    axes.set_ylabel("frequency (GHz)", fontsize=8)
    axes.set_title(f"oscillator bench, every tank load, {corner} (tank_tune extracted)", fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set")
    text = netlist_text(netlist)

    runs = [(f"wave_b{band}_v{index}.txt", band, vtune)
            for band in BANDS for index, vtune in enumerate(VTUNES)]
    try:
        cpu = run_deck(folder, "osc", deck(header, netlist, text, runs), [name for name, _, _ in runs])
    except DeckError as error:
        fail(str(error))

    # frequency of every run, and tail current and swing at the band for 4 GHz
    rows, waves = [], {}
    for name, band, vtune in runs:
        try:
            wave = read_wrdata(os.path.join(folder, name))
            keep = wave["time"] >= SETTLE
            time_axis = wave["time"][keep]
            diff = wave["v(tank_p)"][keep] - wave["v(tank_n)"][keep]
            edges = crossings(time_axis, diff, 0.0)
        except (WaveError, KeyError) as error:
            fail(f"band {band} at {vtune:+g} V: {error}")
        if len(edges) < 12 or np.ptp(diff) < 0.2:
            fail(f"band {band} at {vtune:+g} V does not oscillate ({len(edges)} edges)")
        freq = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9
        rows.append((band, vtune, freq))
        # the tail current splits between the coil halves on its way to the pair
        tail = wave["l.xosc.xcoil.l2#branch"][keep] - wave["l.xosc.xcoil.l1#branch"][keep]
        waves[(band, vtune)] = (time_axis, diff, tail)

    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "freq"])
        for band, vtune, freq in rows:
            writer.writerow([band, f"{vtune:+.2f}", f"{freq:.5f}"])

    try:
        figures = summarize(rows)
    except TuningError as error:
        fail(str(error))
    time_axis, diff, tail = waves[(figures["band_4g"], 0.0)]
    figures["tail_ma"] = 1e3 * np.trapezoid(tail, time_axis) / (time_axis[-1] - time_axis[0])
    figures["swing_v"] = 0.5 * np.ptp(diff)
    figures["cpu_s"] = cpu

    plot(rows, os.path.join(folder, "tuning.png"), os.environ.get("SIGNOFF_CORNER", "tt"))

    for key in ("cover_low_ghz", "cover_high_ghz", "overlap_min_pct", "kvco_mhz_per_v", "band_4g",
                "f_center_ghz", "drift_room_low_mhz", "drift_room_high_mhz", "tail_ma", "swing_v", "cpu_s"):
        value = figures[key]
        print(f"{key} = {value}" if key == "band_4g" else f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
