import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from risinj.loop import Loop, LoopParams  # noqa: E402

HAND = ROOT / "tests" / "cases" / "loop_hand_tt.toml"


def hand(**changes):
    return dataclasses.replace(LoopParams.load(HAND), **changes)


def test_lag_frequency():
    assert bench.lag_frequency(4e-12) == pytest.approx(4.004e9)
    assert bench.lag_frequency(-4e-12) == pytest.approx(3.996e9)


def test_balance_control_of_the_hand_table():
    loop = Loop(hand())
    assert bench.balance_control(loop, 4, 4.0e9) == pytest.approx(0.0, abs=2e-3)
    assert bench.balance_control(loop, 4, 4.0382e9) == pytest.approx(0.26, abs=0.01)


def test_balance_out_of_reach_fails():
    with pytest.raises(bench.BenchError):
        bench.balance_control(Loop(hand()), 4, 4.5e9)


def test_resting_lag_adds_delay_and_pull_less_the_offset_correction():
    # the hand curve is straight from 0 to -12.5 ps, where it corrects by 3.274 ps, so -1.47 ps by -0.385 ps
    params = hand()
    assert bench.resting_lag(params) == pytest.approx(3.69e-12 + 0.3e-12 + 0.385e-12, abs=0.002e-12)
    assert bench.resting_lag(hand(detector_offset=1.47e-12)) == pytest.approx(3.99e-12 - 0.385e-12, abs=0.002e-12)


def test_patch_of_a_missing_line_fails():
    with pytest.raises(bench.BenchError):
        bench.patch("vdd vdd 0 1.8", "vss vss 0 0", "")


ENV = {"header": "header.spice", "netlist": "cells.spice", "text": "", "vdd": 1.8}
KEYS = [(4, 0.0, 27.0), (5, -0.55, 27.0), (4, 0.26, 125.0)]


def test_shared_free_deck_reloads_the_circuit_for_each_key():
    text = bench.shared_free_deck(ENV, KEYS)
    control = text[text.index(".control"):]
    assert ".param bit0=0 bit1=0 bit2=1" in text
    assert "vb0 b0src vss {vdd*bit0}" in text and "vcp cp_src vcm 0.00000" in text
    assert control.count("reset") == 2 and control.count("tran 5e-12 7e-09 0 5e-12") == 3
    second = control[control.index("alterparam bit0=1"):control.index("free_b5_v-0.55_t+27.txt")]
    assert "reset\nalter vcp dc=-0.27500\nalter vcn dc=0.27500\noption temp=27" in second
    assert "option temp=125\n" in control and "wrdata free_b4_v+0.26_t+125.txt" in control


def test_detector_and_curve_decks_converge_on_the_solver_bounds():
    solver = ".option method=trap klu abstol=1e-9 vntol=1e-4\n"
    assert "abstol" not in bench.shared_free_deck(ENV, KEYS)
    assert bench.with_solver("* deck\n.option method=trap\n.end\n").count(
        ".option method=trap abstol=1e-9 vntol=1e-4\n") == 1
    curve = bench.curve_deck(ENV, 4, -0.05, [3e-9, 7e-9], True, 8e-9, ["v(tank_p)"])
    assert curve.count(solver) == 1
    with pytest.raises(bench.BenchError, match="integration method"):
        bench.with_solver("* deck\n.option klu\n.end\n")


class FreeRunner:
    def __init__(self, log, stop=7e-9):
        self.log, self.stop, self.jobs = log, stop, []

    def run(self, jobs):
        self.jobs += [name for name, _ in jobs]
        return {name: self.log for name, _ in jobs}

    def wave(self, name, file="wave.txt"):
        time = np.arange(0, self.stop + 1e-15, 5e-12)
        tank = 0.4 * np.sin(2 * np.pi * 4e9 * time)
        return {"time": time, "v(tank_p)": 0.9 + tank, "v(tank_n)": 0.9 - tank,
                "v(trk)": np.where(np.abs(time - 4.8e-9) < 0.1e-9, 0.0, 1.8)}


def test_free_runs_share_two_decks():
    runner = FreeRunner("ngspice-45 done")
    results = bench.free_runs(runner, ENV, KEYS)
    assert runner.jobs == ["free_0", "free_1"]
    assert list(results) == KEYS
    assert results[KEYS[1]]["freq"] == pytest.approx(4e9, rel=1e-4)


def test_failed_start_in_a_shared_deck_runs_its_keys_alone(monkeypatch):
    alone = []
    monkeypatch.setattr(bench, "free_runs_alone",
                        lambda runner, env, keys: alone.extend(keys) or dict.fromkeys(keys))
    results = bench.free_runs(FreeRunner("Transient op failed"), ENV, KEYS)
    assert sorted(alone) == sorted(KEYS) and list(results) == KEYS


def test_free_run_that_ends_early_fails():
    with pytest.raises(bench.BenchError, match="ends at"):
        bench.free_runs(FreeRunner("ngspice-45 done", stop=6e-9), ENV, KEYS)


class PumpRunner:
    CURRENTS = {"pfd_plus": 6.2e-6, "pfd_minus": -6.1e-6}
    CURRENTS.update({f"trk_{sign}_{code}": (1 if sign == "plus" else -1) * (code + 1) * 20e-9
                     for code in range(4) for sign in ("plus", "minus")})

    def __init__(self, folder, garble=None):
        self.folder, self.garble = folder, garble

    def run(self, jobs):
        self.text = jobs[0][1]
        (self.folder / "pump").mkdir()
        for name, current in self.CURRENTS.items():
            if name.startswith("trk"):
                text = "garbled\n" if name == self.garble else f"i(vfl) = {current:e}\n"
                (self.folder / "pump" / f"{name}.txt").write_text(text)
        return {"pump": "ngspice-45 done"}

    def wave(self, name, file):
        time = np.linspace(0, 33e-9, 2001)
        return {"time": time, "i(vfl)": np.full_like(time, self.CURRENTS[file[:-4]])}


def test_pump_runs_follow_one_another_without_a_reset(tmp_path):
    runner = PumpRunner(tmp_path)
    pfd, gm = bench.pump_runs(runner, ENV, 0.61922)
    control = runner.text[runner.text.index(".control"):]
    assert "reset" not in control and "alterparam" not in control
    assert control.count("tran 5p 1.3e-08 0 20p") == 2 and control.count("\nop\n") == 8
    assert control.count("destroy all") == 10
    trk_2 = control[control.index("print i(vfl) > trk_minus_1.txt"):control.index("print i(vfl) > trk_plus_2.txt")]
    assert "alter vgm_sel0 dc=0\nalter vgm_sel1 dc=1.8\nalter vvsp dc=0.6292\nalter vvsn dc=0.6092" in trk_2
    minus = control[control.index("wrdata pfd_plus.txt"):control.index("wrdata pfd_minus.txt")]
    assert "alter @vfb[pulse] = [ 0 1.8 7.5e-10 50p 50p 1.95e-09 4e-09 ]" in minus
    # 6.15 uA in each 4 ns cycle for 250 ps of lag
    assert pfd == pytest.approx(98.4e-6, rel=1e-6)
    assert gm == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6], rel=1e-6)


def test_garbled_tracking_current_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="trk_minus_2"):
        bench.pump_runs(PumpRunner(tmp_path, garble="trk_minus_2"), ENV, 0.61922)


def test_short_ramp_holds_lock_at_both_edges():
    for edge in (-0.26, 0.26):
        slips, flagged, _ = bench.ramp(hand(), 4, edge, milliseconds=0.2)
        assert (slips, flagged) == (0, 0)


def test_ramp_loop_keeps_its_fits_and_moves_as_the_loop(monkeypatch):
    params = hand()
    table = np.asarray(params.frequency)
    table[2] -= 20e6
    params = dataclasses.replace(params, frequency=table.tolist())
    loop = bench.RampLoop(params, -40.0)
    kept = bench.ramp(params, 4, 0.26, milliseconds=0.2)
    monkeypatch.setattr(bench, "RampLoop", Loop)
    assert kept == bench.ramp(params, 4, 0.26, milliseconds=0.2)

    first = loop._tuning(4)
    loop.temperature = 125.0
    hot = loop._tuning(4)
    loop.temperature = -40.0
    assert loop._tuning(4) is first and hot != first and len(loop._fits) == 2


def test_ramp_past_the_tracking_limit_is_flagged():
    # 300 MHz of drift at 125 C takes the control past +0.84 V
    params = hand()
    table = np.asarray(params.frequency)
    table[2] -= 300e6
    slips, flagged, _ = bench.ramp(dataclasses.replace(params, frequency=table.tolist()), 4, 0.26, milliseconds=0.2)
    assert flagged > 0


def test_handover_shortest_phase_of_the_hand_curve():
    # the hand curve's largest jump is 0.28 x 62.5 ps / pi = 5.57 ps, near 31 ps of error
    params = hand()
    shortest = min(bench.handover(params, 4, 27.0, start)[1] for start in (25e-12, 45e-12))
    assert 100 * shortest / 125e-12 == pytest.approx(100 * (125 - 5.57) / 125, abs=0.3)


def test_handover_settles_faster_with_more_tracking_gain():
    slow = bench.handover(hand(), 4, 27.0, 25e-12)[0]
    fast = bench.handover(hand(track_gm=[4 * g for g in hand().track_gm]), 4, 27.0, 25e-12)[0]
    assert fast < slow


def run_with_budget(tmp_path, monkeypatch, result):
    import noise

    monkeypatch.setattr(noise, "budget", lambda *args: result)
    monkeypatch.setattr(bench, "model_figures", lambda *args: {})
    monkeypatch.setattr(bench, "netlist_text", lambda path: "")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "netlist.spice"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["model.py", "--params", str(HAND)])
    bench.main()


def budget_result(level):
    import noise

    frequency = np.logspace(4, 8, 5)
    spectra = {name: np.full_like(frequency, level) for name in noise.SOURCES}
    spectra["total"] = sum(spectra.values())
    return {"jitter_fs": 12.0, "frequency": frequency, "spectra": spectra}


def test_bench_writes_the_spectra_of_its_budget(tmp_path, monkeypatch, capsys):
    import noise_figure

    run_with_budget(tmp_path, monkeypatch, budget_result(2e-36))
    frequency, spectra, run = noise_figure.read_spectra(tmp_path / "noise_spectra.csv")
    assert run.startswith("benches/model.py at tt on commit ") and "parameters of" in run
    assert frequency.tolist() == pytest.approx(np.logspace(4, 8, 5).tolist(), rel=1e-6)
    assert spectra["oscillator"] == pytest.approx([2e-36] * 5, rel=1e-6)
    assert spectra["total"] == pytest.approx([16e-36] * 5, rel=1e-6)
    assert "jitter_fs = 12" in capsys.readouterr().out


def test_bench_fails_on_spectra_it_cannot_write(tmp_path, monkeypatch):
    result = budget_result(2e-36)
    result["spectra"]["pump"] = result["spectra"]["pump"][:3]
    with pytest.raises(SystemExit) as stop:
        run_with_budget(tmp_path, monkeypatch, result)
    assert stop.value.code == 1
    assert not (tmp_path / "noise_spectra.csv").exists()
