import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import noise as bench  # noqa: E402
from risinj.noise import NoiseError, read_spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 3.98e9


def kicked_tank(sensitivity):
    """Tank sine whose crossings move by sensitivity(phase) * charge at each kick."""
    time = np.arange(0, bench.kick_times()[-1] + bench.KICK_SPACING, 1e-12)
    phase = 2 * math.pi * F0 * time
    for centre in bench.kick_times():
        theta = (2 * math.pi * F0 * centre) % (2 * math.pi)
        shift = sensitivity(theta) * bench.KICK_CHARGE
        phase = phase - np.where(time > centre, 2 * math.pi * F0 * shift, 0.0)
    tank = 0.4 * np.sin(phase)
    return {"time": time, "v(tank_p)": 0.55 + tank, "v(tank_n)": 0.55 - tank}


@pytest.mark.parametrize("peak", [210.0, -120.0])
def test_kick_shifts_recover_the_sensitivity(peak):
    def sensitivity(theta):
        return peak * math.cos(theta) + 0.2 * peak * math.sin(2 * theta)

    phases, shifts, period = bench.kick_shifts(kicked_tank(sensitivity))
    assert period == pytest.approx(1 / F0, rel=1e-5)
    expected = np.array([sensitivity(theta) for theta in phases]) * bench.KICK_CHARGE
    assert shifts == pytest.approx(expected, abs=0.01 * abs(peak) * bench.KICK_CHARGE)
    expected_phases = (2 * math.pi * F0 * bench.kick_times()) % (2 * math.pi)
    difference = (phases - expected_phases + math.pi) % (2 * math.pi) - math.pi
    assert np.max(np.abs(difference)) < 0.02


def test_still_tank_fails():
    time = np.arange(0, 40e-9, 1e-12)
    flat = np.full_like(time, 0.55)
    with pytest.raises(bench.BenchError):
        bench.kick_shifts({"time": time, "v(tank_p)": flat, "v(tank_n)": flat})


NETLIST = """.subckt gate in en out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMN2 out mid stack vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=2
XMN3 stack en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XMP3 out en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
Cw1 mid vss 1f m=1
.ends
"""


def test_stage_inputs_follow_series_stacks():
    devices, ports = bench.subckt_devices(NETLIST, "gate")
    assert len(devices) == 6 and ports == ["in", "en", "out", "vdd", "vss"]
    assert bench.stage_inputs(devices, "out", ports) == ["en", "mid"]
    assert bench.stage_inputs(devices, "mid", ports) == ["in"]


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.subckt_devices(NETLIST, "nokit_gate")


def test_spectrum_file():
    frequency, density = read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5] and density[2] == 5e-7


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt", "no_such_file.txt"])
def test_garbled_or_missing_spectrum_file_fails(name):
    with pytest.raises(NoiseError):
        read_spectrum(CASES / name)


def test_capacitance_and_bias_files(tmp_path):
    (tmp_path / "capacitance.txt").write_text("capacitance = 3.760299e-14\n")
    assert bench.read_capacitance(tmp_path / "capacitance.txt") == pytest.approx(37.60299e-15)
    (tmp_path / "negative.txt").write_text("capacitance = -3.7e-14\n")
    with pytest.raises(bench.BenchError):
        bench.read_capacitance(tmp_path / "negative.txt")
    env = bench.Env("h", "n", str(tmp_path), 1.8, 27.0)
    (tmp_path / "bias.txt").write_text("v(vbn) = 7.84e-01\nv(vbp) = 5.15e-01\n")
    bench.bias_up(env, tmp_path / "bias.txt")
    (tmp_path / "off.txt").write_text("v(vbn) = 1.2e-03\nv(vbp) = 1.79e+00\n")
    with pytest.raises(bench.BenchError):
        bench.bias_up(env, tmp_path / "off.txt")


def test_corner_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(bench.BenchError):
        bench.corner_env(str(header), str(header), str(tmp_path))


@pytest.mark.parametrize("corner, band, kvco", [("tt", 4, 147.4e6), ("ss_hot", 5, 157.3e6), ("ff_cold", 3, 149.2e6)])
def test_stand_in_holds_4_ghz_in_the_corner_band(corner, band, kvco):
    params = bench.stand_in(corner)
    chosen, control, gain = bench.band_and_control(params, 27.0)
    assert chosen == band and abs(control) < 1e-6
    assert gain == pytest.approx(kvco, rel=1e-6)


def test_stand_in_of_an_unknown_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.stand_in("nokit_corner")


def flat_spectra():
    frequency = np.logspace(4, 8, 9)
    spectra = {name: np.full_like(frequency, 1e-36 * (index + 1)) for index, name in enumerate(bench.SOURCES)}
    spectra["total"] = sum(spectra.values())
    return frequency, spectra


def test_figure_reads_back_what_the_bench_writes(tmp_path):
    import noise_figure

    frequency, spectra = flat_spectra()
    bench.write_spectra(tmp_path / "spectra.csv", {"frequency": frequency, "spectra": spectra}, "run at tt")
    read_frequency, read, run = noise_figure.read_spectra(tmp_path / "spectra.csv")
    assert run == "run at tt"
    assert read_frequency == pytest.approx(frequency, rel=1e-6)
    assert list(read) == list(bench.SOURCES) + ["total"]
    assert read["pump"] == pytest.approx(spectra["pump"], rel=1e-6)
    assert read["reference"] == pytest.approx(spectra["reference"], rel=1e-6)


def test_figure_jitter_of_a_flat_total(tmp_path):
    import noise_figure
    from risinj.noise import rms_jitter

    # 36e-36 s^2/Hz from 10 kHz to 100 MHz integrates to sqrt(36e-36 * 99.99e6) = 60 fs
    frequency, spectra = flat_spectra()
    bench.write_spectra(tmp_path / "spectra.csv", {"frequency": frequency, "spectra": spectra}, "run")
    read_frequency, read, _ = noise_figure.read_spectra(tmp_path / "spectra.csv")
    assert rms_jitter(read_frequency, read["total"]) * 1e15 == pytest.approx(59.997, abs=0.01)


def test_figure_is_drawn(tmp_path):
    import noise_figure

    frequency, spectra = flat_spectra()
    noise_figure.draw(frequency, spectra, "run at tt", tmp_path / "figure.png")
    assert (tmp_path / "figure.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


GOOD = "# run: r\nfrequency_hz,a_s2_per_hz,total_s2_per_hz\n1e4,1e-36,1e-36\n1e5,1e-36,1e-36\n"


@pytest.mark.parametrize("text", [
    GOOD.replace("1e5,1e-36,1e-36", "1e5,oops,1e-36"),
    GOOD.replace("# run: r\n", ""),
    GOOD.replace("# run: r", "# run: "),
    GOOD.replace("total_s2_per_hz", "sum_s2_per_hz"),
    GOOD.replace("1e5,1e-36,1e-36", "1e5,1e-36"),
    GOOD.replace("1e5,1e-36,1e-36", "1e5,1e-36,2e-36"),
    GOOD.replace("1e5,1e-36,1e-36", "1e3,1e-36,1e-36"),
    GOOD.replace("1e5,1e-36,1e-36", "1e5,-1e-36,-1e-36"),
    GOOD.replace("1e5,1e-36,1e-36\n", ""),
    "",
])
def test_figure_of_a_garbled_file_fails(tmp_path, text):
    import noise_figure

    (tmp_path / "bad.csv").write_text(text)
    with pytest.raises(NoiseError):
        noise_figure.read_spectra(tmp_path / "bad.csv")


def test_figure_of_a_good_small_file(tmp_path):
    import noise_figure

    (tmp_path / "good.csv").write_text(GOOD)
    frequency, spectra, run = noise_figure.read_spectra(tmp_path / "good.csv")
    assert run == "r" and frequency.tolist() == [1e4, 1e5] and spectra["a"].tolist() == [1e-36, 1e-36]


def test_figure_of_a_missing_file_fails(tmp_path):
    import noise_figure

    with pytest.raises(NoiseError):
        noise_figure.read_spectra(tmp_path / "none.csv")


def test_spectra_that_do_not_fit_the_grid_are_not_written(tmp_path):
    frequency, spectra = flat_spectra()
    spectra["pump"] = spectra["pump"][:-1]
    with pytest.raises(bench.BenchError):
        bench.write_spectra(tmp_path / "spectra.csv", {"frequency": frequency, "spectra": spectra}, "run")
    frequency, spectra = flat_spectra()
    spectra["total"][3] = np.nan
    with pytest.raises(bench.BenchError):
        bench.write_spectra(tmp_path / "spectra.csv", {"frequency": frequency, "spectra": spectra}, "run")
    frequency, spectra = flat_spectra()
    with pytest.raises(bench.BenchError):
        bench.write_spectra(tmp_path / "spectra.csv", {"frequency": frequency, "spectra": spectra}, "")
    assert not (tmp_path / "spectra.csv").exists()


def test_stage_balance(tmp_path):
    (tmp_path / "balance.txt").write_text("i(vnode) = 2.246330e-10\n")
    assert bench.read_balance(tmp_path / "balance.txt") == pytest.approx(2.24633e-10)
    (tmp_path / "off.txt").write_text("i(vnode) = -3.1e-05\n")
    with pytest.raises(bench.BenchError):
        bench.read_balance(tmp_path / "off.txt")


def test_balance_of_a_numbered_hold(tmp_path):
    (tmp_path / "balance.txt").write_text("i(vn3) = -1.5e-07\n")
    assert bench.read_balance(tmp_path / "balance.txt") == pytest.approx(-1.5e-7)


def test_holds_deck_switches_from_stage_to_stage():
    env = bench.Env("header.spice", "cells.spice", "folder", 1.8, 27.0, "")
    stages = [("ref_rx_refb_0", "xrx.refb", ["ref"], {"ref": 0.95}, "ref"),
              ("pulse_gen_pg_0", "xpg.pg", ["xpg.a", "xpg.c_b"], {"xpg.a": 1.2, "xpg.c_b": 0.3, "ref": 0.1},
               "xpg.c_b")]
    text = bench.holds_deck(env, stages, 0.54)
    netlist, control = text.split(".control")
    assert "rh0_0 h0_0 ref 0.001 noisy=0" in netlist and "rn0 n0 xrx.refb 0.001 noisy=0" in netlist
    assert "rh1_1 h1_1 xpg.c_b 1e+12 noisy=0" in netlist and "vn1 n1 0 dc 0.9 ac 0" in netlist
    first, second = control.split("destroy all")
    assert "alter vref dc=1.8" in first and "dc vh0_0 0 1.8 10m" in first
    assert "print i(vn0) > ref_rx_refb_0_balance.txt" in first
    switch = ["alter @rh0_0[resistance]=1e+12", "alter @rn0[resistance]=1e+12", "alter @rh1_0[resistance]=0.001",
              "alter @rh1_1[resistance]=0.001", "alter @rn1[resistance]=0.001", "alter vref dc=0"]
    assert "\n".join(switch) in second
    assert "noise v(sense1) vh1_1 " in second and "wrdata pulse_gen_pg_0_current.txt onoise_spectrum" in second


def test_rawfile_vectors():
    frequency, found = bench.read_raw(CASES / "noise_tail_raw.txt", ["onoise_r.xbias.xr1.rbody"])
    assert frequency.tolist() == [1e4, 1e5]
    assert found["onoise_r.xbias.xr1.rbody"].tolist() == [3e-10, 2.5e-10]


@pytest.mark.parametrize("name, vector", [
    ("noise_tail_raw.txt", "onoise.m.xosc.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"),
    ("noise_tail_raw_short.txt", "onoise_r.xbias.xr1.rbody"),
    ("no_such_file.raw", "onoise_r.xbias.xr1.rbody"),
])
def test_rawfile_without_the_vector_fails(name, vector):
    with pytest.raises(bench.BenchError):
        bench.read_raw(CASES / name, [vector])


def test_noise_vector_names():
    text = NETLIST.replace("W=1\n", "W=1\nXR1 mid vss vss sky130_fd_pr__res_high_po W=0.35 L=4\n", 1)
    vectors = bench.noise_vectors(text, "gate", "xg", ["xmn1", "xr1"])
    assert vectors == ["onoise.m.xg.xmn1.msky130_fd_pr__nfet_01v8",
                       "onoise_r.xg.xr1.rbody", "onoise_r.xg.xr1.rhead"]


def test_decks_run_and_a_broken_deck_fails(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > b.txt\nquit\n.endc\n.end\n"
    bad = "* broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nprint v(nowhere)\nquit\n.endc\n.end\n"
    assert bench.run_decks([("good", good)], str(tmp_path)) >= 0
    assert "5.000000e-01" in (tmp_path / "good" / "b.txt").read_text()
    with pytest.raises(bench.BenchError):
        bench.run_decks([("good", good), ("bad", bad)], str(tmp_path))


def test_stages_of_the_pulse_generator():
    # inj_g rises through XMPi from pg and falls through XMNic from b; pg is the NAND of a and c_b
    text = (ROOT / "build" / "xschem" / "pulse_gen.spice").read_text()
    devices, ports = bench.subckt_devices(text, "pulse_gen")
    assert bench.stage_inputs(devices, "inj_g", ports) == ["b", "pg"]
    assert bench.stage_inputs(devices, "pg", ports) == ["a", "c_b"]
    assert bench.stage_inputs(devices, "tap1", ports) == ["refc"]
    nodes = {terminal for device in devices for terminal in device}
    assert {node for node, _, _ in bench.PULSE_STAGES} <= nodes


@pytest.mark.parametrize("change", [-1.2e6, 0.8e6])
def test_pushing_from_the_tail_step(change):
    step = bench.push_time()
    time = np.arange(step - 3e-9, step + bench.PUSH_SETTLE + bench.PUSH_READ, 1e-12)
    frequency = F0 + np.where(time > step + 0.3e-9, change, 0.0)
    phase = 2 * math.pi * np.cumsum(frequency) * 1e-12
    tank = 0.4 * np.sin(phase)
    wave = {"time": time, "v(tank_p)": 0.55 + tank, "v(tank_n)": 0.55 - tank}
    assert bench.pushing(wave) == pytest.approx(change / bench.PUSH_CURRENT, rel=0.01)
