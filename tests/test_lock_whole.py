import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import lock_decks  # noqa: E402
import lock_whole  # noqa: E402
from lock import BenchError  # noqa: E402
from lock_decks import DeckError  # noqa: E402
from lock_settling import deck_band, read_curves, write_curves  # noqa: E402

FAKE = """
import sys, time
with open("ngspice.log", "w") as log:
    for step in range(1, 4):
        log.write(f" Reference value :  {step}e-09\\r")
        log.flush()
        time.sleep(0.3)
    if sys.argv[1] == "fail":
        sys.exit(1)
    log.write("\\nngspice-45 done\\n")
with open("wave.txt", "w") as wave:
    wave.write("time v(xdut.tank_p) v(xdut.tank_n)\\n")
    for step in range(4):
        wave.write(f"{step}e-09 0.6 0.5\\n")
"""


def test_stop_time_from_the_tran_line():
    assert lock_whole.stop_time("* deck\n.control\ntran 5e-12 1.02e-06 0 5e-12\n.endc\n") == pytest.approx(1.02e-6)
    assert np.isnan(lock_whole.stop_time("* deck without a transient\n"))


def test_simulated_reads_the_last_time_point(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: risinj\n Reference value :  1.0e-09\r Reference value :  2.5e-08\r")
    assert lock_whole.simulated(log) == pytest.approx(2.5e-8)


@pytest.mark.parametrize("text", [None, "Circuit: risinj\n", " Reference value :  garbled\r"])
def test_simulated_of_a_missing_or_garbled_log_is_none(tmp_path, text):
    log = tmp_path / "ngspice.log"
    if text is not None:
        log.write_text(text)
    assert lock_whole.simulated(log) is None


def fake_start(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wave.txt").unlink(missing_ok=True)
    return subprocess.Popen([sys.executable, "-c", FAKE, text], cwd=folder)


def whole(tmp_path, monkeypatch):
    monkeypatch.setattr(lock_decks, "start", fake_start)
    monkeypatch.setattr(lock_whole, "POLL_S", 0.05)
    monkeypatch.setattr(lock_whole, "REPORT_S", 0.0)
    bench = lock_whole.Whole(tmp_path, None, None, 1.8, "tt", 2)
    bench.part = "test part"
    return bench


def test_whole_reports_each_run_as_it_starts_runs_and_ends(tmp_path, monkeypatch, capsys):
    bench = whole(tmp_path, monkeypatch)
    waves = bench.run({"one": ["pass"], "two": ["pass"]})
    assert set(waves) == {"one", "two"}
    out = capsys.readouterr().out
    assert "test part: started one" in out
    assert "one ended with its last time point at 3.0 ns of" in out
    assert "test part: done, one" in out
    assert set(bench.cpu) == {"one", "two"}


def test_whole_run_that_fails_is_reported_and_raises(tmp_path, monkeypatch, capsys):
    bench = whole(tmp_path, monkeypatch)
    with pytest.raises(DeckError):
        bench.run({"one": ["fail"]})
    assert "test part: failed" in capsys.readouterr().out


def test_record_without_a_commit_fails(tmp_path):
    (tmp_path / "run.txt").write_text("command = python3 benches/lock_whole.py\ncorner = tt\n")
    with pytest.raises(BenchError):
        lock_whole.read_record(tmp_path)
    with pytest.raises(BenchError):
        lock_whole.read_record(tmp_path / "missing")


def test_redraw_without_waves_fails(tmp_path):
    (tmp_path / "run.txt").write_text("commit = 0000000\ncommand = python3 benches/lock_whole.py\ncorner = tt\n")
    with pytest.raises(BenchError):
        lock_whole.plot(tmp_path, tmp_path / "lock.png")


def deck_with(bits):
    return "".join(f"vband{bit} band{bit}_src 0 dc {1.8 if value else 0.0}\nrband{bit} band{bit}_src band{bit} 1k\n"
                   for bit, value in enumerate(bits))


@pytest.mark.parametrize("bits, band", [((0, 0, 1), 4), ((1, 0, 1), 5), ((1, 1, 0), 3)])
def test_deck_band_from_the_band_pins(bits, band):
    assert deck_band(deck_with(bits), 1.8) == band


def test_deck_band_without_a_pin_fails():
    with pytest.raises(BenchError):
        deck_band(deck_with((1, 0)), 1.8)


def test_curves_round_trip(tmp_path):
    curves = np.array([[0.0, -450.0, -450.0], [4.0, -440.2, -449.1]])
    write_curves(tmp_path / "curves.txt", curves, ["acquisition at tt: commit 0000000"])
    read, notes = read_curves(tmp_path / "curves.txt")
    assert np.allclose(read, curves)
    assert notes == ["acquisition at tt: commit 0000000"]


@pytest.mark.parametrize("text", [None, "time_ns deck_ps\n0 1\n", "time_ns deck_ps model_ps\n0 1 x\n1 2 3\n",
                                  "time_ns deck_ps model_ps\n0 1 2\n"])
def test_curves_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "curves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        read_curves(path)


def square(time, edges, vdd):
    """A clock with 20 ps rising edges at the given times, high for 2 ns."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge + 10e-12) / 20e-12, 0, 1) - np.clip((time - edge - 2e-9 + 10e-12) / 20e-12, 0, 1)
    return value * vdd


def pulses(time, rises, vdd):
    """PFD pulses of 360 ps from the given rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + 10e-12) / 20e-12, 0, 1) - np.clip((time - rise - 0.36e-9 + 10e-12) / 20e-12, 0, 1)
    return value * vdd


def acquisition_folder(tmp_path, places, control):
    """An acquisition's waves whose PFD sees the given places, with fb_i's pins 30 ps ahead of it."""
    reference = 21e-9 + 4e-9 * np.arange(len(places))
    up = reference + 0.44e-9
    down = up + places
    feedback = down - 0.47e-9
    marks = np.concatenate([reference, feedback, reference + 2e-9, feedback + 2e-9, up, down, up + 0.36e-9,
                            down + 0.36e-9])
    time = np.unique(np.round(np.concatenate([marks + offset for offset in (-10e-12, 0.0, 10e-12)] + [[0.0, 1.03e-6]]), 15))
    columns = {"time": time, "v(xdut.tank_p)": np.full_like(time, 0.6), "v(xdut.tank_n)": np.full_like(time, 0.5),
               "v(xdut.refc)": square(time, reference, 1.8), "v(xdut.fb_i)": square(time, feedback, 1.8),
               "v(xdut.vtune_p)": np.full_like(time, 0.9 + control / 2),
               "v(xdut.vtune_n)": np.full_like(time, 0.9 - control / 2),
               "v(xdut.xlpf.za)": np.full_like(time, 0.9 + control / 2),
               "v(xdut.xlpf.zb)": np.full_like(time, 0.9 - control / 2),
               "v(xdut.up)": pulses(time, up, 1.8), "v(xdut.dn)": pulses(time, down, 1.8)}
    (tmp_path / "acq").mkdir()
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][row]:.12g}" for name in columns)
                                   for row in range(len(time))]
    (tmp_path / "acq" / "wave.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("start", [-420e-12, 300e-12])
def test_compare_of_a_deck_that_follows_the_model_agrees(tmp_path, start):
    import dataclasses
    from types import SimpleNamespace

    from lock_settling import compare
    from risinj.agreement import model_settling
    from risinj.loop import LoopParams

    params = dataclasses.replace(LoopParams.load(ROOT / "tests/cases/loop_hand_tt.toml"), strobe_delay=0.0)
    model = model_settling(params, 4, 0.0, (start, 0.0, 0.0), 250, 27.0)
    folder = acquisition_folder(tmp_path, model, 0.0)
    bench = SimpleNamespace(vdd=1.8, band=4, figures={})
    curves = compare(bench, folder, params, 27.0)
    assert bench.figures["settle_pin_skew_ps"] == pytest.approx(-30.0, abs=0.1)
    assert bench.figures["settle_start_error_ps"] == pytest.approx(start * 1e12, abs=0.5)
    assert bench.figures["settle_difference_pct"] < 0.5
    assert curves.shape == (250, 3)


def test_compare_of_a_deck_twice_as_slow_disagrees(tmp_path):
    import dataclasses
    from types import SimpleNamespace

    from lock_settling import compare
    from risinj.agreement import model_settling
    from risinj.loop import LoopParams

    params = dataclasses.replace(LoopParams.load(ROOT / "tests/cases/loop_hand_tt.toml"), strobe_delay=0.0)
    model = model_settling(params, 4, 0.0, (-420e-12, 0.0, 0.0), 250, 27.0)
    slow = np.interp(np.arange(250) / 2, np.arange(250), model)
    folder = acquisition_folder(tmp_path, slow, 0.0)
    bench = SimpleNamespace(vdd=1.8, band=4, figures={})
    compare(bench, folder, params, 27.0)
    assert bench.figures["settle_difference_pct"] > 30
