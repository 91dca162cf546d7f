import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import lock_decks  # noqa: E402


class FakePopen:
    def __init__(self, args, cwd, stdout, stderr):
        self.args, self.cwd = args, cwd
        stdout.close()


def test_start_reads_the_kit_fast_and_keeps_its_model_checks(tmp_path, monkeypatch):
    monkeypatch.setattr(lock_decks.subprocess, "Popen", FakePopen)
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "wave.txt").write_text("old\n")
    process = lock_decks.start(tmp_path / "one", "* deck\n.end\n")
    init = (tmp_path / "one" / ".spiceinit").read_text().split("\n")
    assert "set skywaterpdk" in init
    assert "set num_threads=1" in init
    # the model check clamps parameters of some bins, so skipping it would change the waves
    assert not any("nomodcheck" in line for line in init)
    assert (tmp_path / "one" / "run.sp").read_text() == "* deck\n.end\n"
    assert not (tmp_path / "one" / "wave.txt").exists()
    assert process.args == ["ngspice", "-b", "run.sp"]



def test_start_failed_at_the_first_step_only():
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 2e-17, timestep = 6.25e-24: trouble with node"
    late = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1e-20: trouble with node"
    assert lock_decks.start_failed(stopped)
    assert not lock_decks.start_failed(late)
    assert lock_decks.start_failed("Transient op failed\n")
    assert not lock_decks.start_failed("No. of Data Rows : 1488\nngspice-45 done\n")


def test_start_failed_reads_either_order_of_stops():
    early = "Timestep too small; time = 4e-13, timestep = 1e-21"
    late = "Timestep too small; time = 2e-09, timestep = 1e-21"
    assert lock_decks.start_failed(early + "\n" + late)
    assert lock_decks.start_failed(late + "\n" + early)


def test_start_failed_needs_a_number():
    try:
        lock_decks.start_failed("Timestep too small; time = nan-ish, timestep = 1e-21")
    except ValueError:
        return
    raise AssertionError("a garbled time was read")


def test_aborted_reads_a_late_stop_and_a_clean_end():
    assert lock_decks.aborted("Timestep too small; time = 2.28416e-09, timestep = 6.25e-24\ntran simulation(s) aborted")
    assert lock_decks.aborted("Transient op failed")
    assert not lock_decks.aborted("No. of Data Rows : 13612\nngspice-45 done\n")


def test_klu_is_taken_off_the_option_line_only():
    deck = "* klu in a title\n.option method=trap klu noopiter\n.option method=trap klu\nr1 a b 1k\n"
    plain = lock_decks.KLU.sub(r"\1", deck)
    assert plain == "* klu in a title\n.option method=trap noopiter\n.option method=trap\nr1 a b 1k\n"
    assert not lock_decks.KLU.search(plain)
    assert not lock_decks.KLU.search(".option method=trap\n")
