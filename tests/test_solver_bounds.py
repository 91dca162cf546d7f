import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from risinj.netlist import SPICEINIT, DeckError, run_deck, write_spiceinit  # noqa: E402

# the source pushes the node away from its threshold on either side, so no operating point exists;
# with ngspice's default start-up file the transient operating point then runs for minutes
NO_SOLUTION = """* no operating point
r1 a 0 1k
c1 a 0 1p
b1 0 a i = v(a) < 0.5 ? 1m : -1m
.control
op
print v(a)
quit
.endc
.end
"""

SOLVABLE = """* divider
v1 in 0 1.8
r1 in a 1k
r2 a 0 2k
.control
op
print v(a)
quit
.endc
.end
"""


def ngspice(folder, text, seconds=60):
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=seconds, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder / "none")))
    return result.stdout + result.stderr, time.monotonic() - started


def test_start_up_file_bounds_the_solver():
    lines = SPICEINIT.splitlines()
    assert "set num_threads=1" in lines
    optran = [line.split() for line in lines if line.startswith("optran")]
    assert len(optran) == 1 and len(optran[0]) == 7
    assert float(optran[0][4]) == 0
    assert re.search(r"\bitl1=\d+\b", SPICEINIT) and re.search(r"\bitl4=\d+\b", SPICEINIT)


def test_unsolvable_deck_fails_within_seconds(tmp_path):
    log, seconds = ngspice(tmp_path, NO_SOLUTION)
    assert seconds < 10
    assert "Transient op started" not in log
    assert re.search(r"simulation\(s\) aborted", log)
    assert re.search(r"^Error: The operating point could not be simulated", log, re.M)


def test_solvable_deck_still_solves(tmp_path):
    log, _ = ngspice(tmp_path, SOLVABLE)
    found = re.search(r"^v\(a\) = (\S+)", log, re.M)
    assert found and float(found[1]) == pytest.approx(1.2, rel=1e-6)


def test_run_deck_writes_the_bounds(tmp_path):
    run_deck(str(tmp_path), "run", SOLVABLE, [])
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT

