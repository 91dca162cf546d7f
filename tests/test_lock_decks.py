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

