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
        time.sleep(0.15)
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
    assert "one ended at 3.0 of" in out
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
