#!/usr/bin/env python3
"""Pump bench: PFD current over the control range, tracking transconductance and leakage, with the control held."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from risinj.pump import (PumpError, cycle_average, flatness, gain_change, offset_ps, small_error_gain,  # noqa: E402
                         transconductance, worst_magnitude)
from risinj.wave import WaveError, read_wrdata  # noqa: E402
from risinj.netlist import STDCELLS, DeckError, defines, netlist_text, run_deck  # noqa: E402

PERIOD = 4e-9
START = 1e-9
# the pfd averages are read before the pump's common mode settles (about 400 ns), which moves them by up to 4% at the
# ends of the range, and the tracking runs before its buffers settle (a few nA at 125 C)
PFD_CYCLES = (2, 6)
TRACK_CYCLES = (1, 2)
# feedback lags the reference by one output period
LAG = 250e-12
# a shorter lag at zero control, for the gain near zero phase error
NEAR_LAG = 100e-12
# mirrored lags at zero control for the gain near lock, against the mirrored 250 ps pair
SMALL_LAGS = (5e-12, 20e-12, 50e-12)
# the full curve with --sweep
SWEEP_LAGS = (2e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12)
CONTROLS = (-0.84, -0.42, 0.0, 0.42, 0.84)
TRACK_INPUT = 0.02


def fail(message):
    print(f"pump bench: {message}", file=sys.stderr)
    sys.exit(1)


def lag_name(lag):
    return f"lag_{'m' if lag < 0 else 'p'}{abs(lag) * 1e12:03.0f}"


def runs(small_lags=SMALL_LAGS):
    """Name, held control (V), feedback lag (s), tracking mode, tracking input (V), cycles to settle and to average."""
    table = [(f"pfd_{index}", control, LAG, 0, 0.0, PFD_CYCLES) for index, control in enumerate(CONTROLS)]
    table += [("pfd_near", 0.0, NEAR_LAG, 0, 0.0, PFD_CYCLES)]
    lags = [-LAG] + [sign * lag for lag in small_lags for sign in (1, -1)]
    table += [(lag_name(lag), 0.0, lag, 0, 0.0, PFD_CYCLES) for lag in lags]
    table += [("trk_plus", 0.0, 0.0, 1, TRACK_INPUT, TRACK_CYCLES),
              ("trk_minus", 0.0, 0.0, 1, -TRACK_INPUT, TRACK_CYCLES)]
    table += [(f"leak_{name}", control, 0.0, 1, 0.0, TRACK_CYCLES)
              for name, control in (("minus", -CONTROLS[-1]), ("plus", CONTROLS[-1]))]
    return table


def level(name, value):
    return [f"v{name} {name}_src 0 {{{value}*vdd}}", f"r{name} {name}_src {name} 1k"]


def deck(header, netlist, text, table):
    lines = ["* pump bench",
             f'.include "{header}"',
             f'.include "{netlist}"']
    if not defines(text, "sky130_fd_sc_hd__inv_1"):
        lines.append(f'.include "{STDCELLS}"')
    lines += [".param vd=0 lag=0 trk=0 vsd=0",
              ".option method=trap",
              "",
              "vsup vdd_src 0 {vdd}",
              "rsup vdd_src vdd 0.2",
              "csup vdd 0 100p",
              "",
              "* reference and feedback clocks, 50 ps edges through the divider's output impedance",
              f"vref ref_src 0 pulse(0 {{vdd}} {START:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
              "rref ref_src ref 200",
              f"vfb fb_src 0 pulse(0 {{vdd}} {{{START:g}+lag}} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
              "rfb fb_src fb 200",
              ""]
    lines += level("en", 1) + level("pump_en", 1) + level("lf_preset", 0) + level("mode_trk", "trk")
    lines += level("gm_sel0", 1) + level("gm_sel1", 0)
    lines += ["",
              "* held sampler outputs, 0.6 V common mode, through the sampler's output resistance",
              "vvsp vsp_src 0 {0.6+vsd/2}",
              "rvsp vsp_src vs_p 10k",
              "vvsn vsn_src 0 {0.6-vsd/2}",
              "rvsn vsn_src vs_n 10k",
              "",
              "xbias en vbn vbp vcm vdd 0 bias",
              "xpfd ref fb up upb dn dnb vdd 0 pfd",
              "xcp up upb dn dnb vs_p vs_n mode_trk pump_en gm_sel0 gm_sel1 vbn vbp vcm vtune_p vtune_n vdd 0 cpump",
              "xlf vtune_p vtune_n vcm lf_preset vdd 0 lpf",
              "xvw vtune_p vcm vt_hi vt_lo trk_hi trk_lo vbn vdd 0 vt_window",
              "",
              "* held control: a floating source sets vtune_p - vtune_n and leaves the common mode to the pump",
              "rflp vtune_p fla 100",
              "vfl fla flb {vd}",
              "rfln flb vtune_n 100",
              "",
              "* tank_tune stand-in: bias resistor and varactor-side capacitance per side",
              "xrtp vtune_p tt_p 0 sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1",
              "xctp tt_p 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1",
              "xrtn vtune_n tt_n 0 sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1",
              "xctn tt_n 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1",
              "",
              "* synchroniser inputs on the window outputs",
              "xs1 vt_hi 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1",
              "xs2 vt_lo 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1",
              "xs3 trk_hi 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1",
              "xs4 trk_lo 0 0 vdd vdd s4 sky130_fd_sc_hd__inv_1",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save i(vfl)"]
    for name, control, lag, trk, vsd, (settle, count) in table:
        stop = START + (settle + count) * PERIOD
        lines += [f"alterparam vd={control}",
                  f"alterparam lag={lag:g}",
                  f"alterparam trk={trk}",
                  f"alterparam vsd={vsd}",
                  "reset",
                  f"tran 5p {stop:g} 0 20p",
                  f"wrdata {name}.txt i(vfl)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def plot(pfd, center, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    controls = sorted(pfd)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.axhspan(0.9 * center * 1e6, 1.1 * center * 1e6, color="0.9", zorder=0)
    axes.plot(controls, [pfd[control] * 1e6 for control in controls], marker="o", markersize=3, linewidth=1)
    axes.set_xlabel("vtune_p - vtune_n (V)", fontsize=8)
    axes.set_ylabel("average current (uA)", fontsize=8)
    axes.set_title(f"pump bench, feedback {LAG * 1e12:.0f} ps late, {corner} (schematic)", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)


def average(folder, name, cycles):
    settle, count = cycles
    try:
        wave = read_wrdata(os.path.join(folder, f"{name}.txt"))
        return cycle_average(wave["time"], wave["i(vfl)"], PERIOD, count, START + (settle + count) * PERIOD)
    except (WaveError, PumpError, KeyError) as error:
        fail(f"{name}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="also print the PFD current at every lag of the sweep")
    options = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        fail(f"{missing} is not set")
    text = netlist_text(netlist)
    for cell in ("bias", "pfd", "cpump", "lpf", "vt_window"):
        if not defines(text, cell):
            fail(f"the netlist has no {cell}")

    table = runs(SWEEP_LAGS if options.sweep else SMALL_LAGS)
    try:
        cpu = run_deck(folder, "pump", deck(header, netlist, text, table), [f"{name}.txt" for name, *_ in table])
    except DeckError as error:
        fail(str(error))

    currents = {name: average(folder, name, cycles) for name, *_, cycles in table}
    pfd = {control: currents[f"pfd_{index}"] for index, control in enumerate(CONTROLS)}
    try:
        center, worst_pct, worst_control = flatness(pfd)
        gm = transconductance([TRACK_INPUT, -TRACK_INPUT], [currents["trk_plus"], currents["trk_minus"]])
        zero = (currents["trk_plus"] + currents["trk_minus"]) / 2
        leak = worst_magnitude([zero, currents["leak_minus"], currents["leak_plus"]])
        offset = offset_ps(leak, gm)
        near_pct = gain_change(currents["pfd_near"], NEAR_LAG, center, LAG)
        by_lag = {lag: currents[name] for name, _, lag, *_ in table if name.startswith("lag_")}
        by_lag[LAG] = center
        small, _ = small_error_gain(by_lag, LAG)
        # the figure keeps to the bench's own lags; 2 ps is below the resolution of a 5 ps step
        kept = {round(lag * 1e15) for lag in SMALL_LAGS + (LAG,)}
        figure, figure_lag = small_error_gain({lag: current for lag, current in by_lag.items()
                                               if round(abs(lag) * 1e15) in kept}, LAG)
    except PumpError as error:
        fail(str(error))
    plot(pfd, center, os.path.join(folder, "pfd.png"), os.environ.get("SIGNOFF_CORNER", "tt"))
    conductance = max(abs(pfd[control] - center) / abs(control) for control in CONTROLS if control != 0.0)

    print(f"pfd_lag_ps = {LAG * 1e12:.0f}")
    print(f"pfd_ua_0 = {center * 1e6:.4g}")
    for index, control in enumerate(CONTROLS):
        if control != 0.0:
            print(f"pfd_ua_{'m' if control < 0 else 'p'}{abs(control) * 100:03.0f} = {pfd[control] * 1e6:.4g}")
    print(f"pfd_flat_pct = {worst_pct:+.3g}")
    print(f"pfd_worst_v = {worst_control:+.2f}")
    print(f"pfd_leak_us = {conductance * 1e6:.3g}")
    print(f"pfd_near_lag_ps = {NEAR_LAG * 1e12:.0f}")
    print(f"pfd_near_ua = {currents['pfd_near'] * 1e6:.4g}")
    print(f"pfd_near_gain_pct = {near_pct:+.3g}")
    for lag, change in small.items():
        print(f"pfd_gain_pct_{lag * 1e12:.0f} = {change:+.3g}")
    print(f"pfd_small_gain_pct = {figure[figure_lag]:+.3g}")
    print(f"pfd_small_lag_ps = {figure_lag * 1e12:.0f}")
    if options.sweep:
        for lag in sorted(by_lag):
            print(f"pfd_sweep_ua_{lag_name(lag)[4:]} = {by_lag[lag] * 1e6:+.4g}")
    print(f"trk_gm_ns = {gm * 1e9:.4g}")
    print(f"trk_leak_na = {leak * 1e9:+.3g}")
    print(f"trk_leak_ps = {offset:+.3g}")
    print(f"cpu_s = {cpu:.3g}")


if __name__ == "__main__":
    main()
