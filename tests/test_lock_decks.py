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


def ladder():
    return lock_decks.loop_deck("test", "header.spice", __file__, 1.8, 4, 0.0, 1e-9, ["v(ref)"])


def test_the_ladder_has_sparse_ways_at_the_end():
    decks = ladder()
    assert [lock_decks.on_klu(deck) for deck in decks] == [True, True, True, True, False, False]
    assert "optran 1 1 1 10n 100n 0" in decks[5] and "optran" not in decks[4]


def test_singular_on_klu_tries_sparse_next_and_keeps_every_way():
    decks = ladder()
    singular = "Warning: singular matrix:  check node xdut.xosc.xtune.xca1p0.p2\nop failed\n"
    assert lock_decks.next_ways(decks, [0, 1, 2, 3, 4, 5], singular) == [4, 5, 1, 2, 3]
    # other failures, and a singular matrix on Sparse, keep the order
    assert lock_decks.next_ways(decks, [0, 1, 2, 3, 4, 5], "gmin stepping failed\n") == [1, 2, 3, 4, 5]
    assert lock_decks.next_ways(decks, [4, 5, 1, 2, 3], singular) == [5, 1, 2, 3]


FAKE_NGSPICE = """
import sys
deck = open("run.sp").read()
with open("ngspice.log", "w") as log:
    if "optran 1 1 1 10n" not in deck:
        log.write("Warning: singular matrix:  check node x.p2\\nop failed\\n" if " klu" in deck else "op failed\\n")
        sys.exit(1)
    log.write("ngspice-45 done\\n")
open("wave.txt", "w").write("time v(ref)\\n0 0\\n")
"""


def test_run_all_orders_the_tries_and_names_the_way_that_ran(tmp_path, monkeypatch):
    def fake_start(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        return lock_decks.subprocess.Popen([sys.executable, "-c", FAKE_NGSPICE], cwd=folder)

    monkeypatch.setattr(lock_decks, "start", fake_start)
    ways = {}
    cpu = lock_decks.run_all({"band5": ladder()}, tmp_path, 1, ways)
    assert ways == {"band5": 5}
    assert set(cpu) == {"band5"}
    assert sorted(path.name for path in (tmp_path / "band5").glob("ngspice.start*.log")) == \
        ["ngspice.start0.log", "ngspice.start4.log"]
