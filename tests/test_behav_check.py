import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "behav" / "lock_check.py"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def write(path, tau=0.8e-6, offset=30e-12):
    time = np.arange(0, 1e-6, 2e-12)
    ref = np.where(np.mod(time - 1e-9, 4e-9) < 2e-9, 1.8, 0.0)
    vdiff = np.sin(2 * np.pi * 4e9 * (time - 1e-9 - offset))
    vtd = -0.01 * np.exp(-time / tau)
    np.savetxt(path, np.column_stack([time, ref, vdiff, vtd]), header="time v(ref) v(vdiff) v(vtd)", comments="")


@pytest.mark.parametrize("tau", [0.8e-6, 0.4e-6])
def test_bandwidth_from_decay(tmp_path, tau):
    path = tmp_path / "track.txt"
    write(path, tau=tau)
    code, figures = run(path, "--detune", 2e6)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["timing_error_ps"] == pytest.approx(30, abs=1.5)
    assert figures["track_bw_khz"] == pytest.approx(1 / (2 * np.pi * tau) / 1e3, rel=0.03)


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.txt")[0] == 1


def test_garbled_file(tmp_path):
    path = tmp_path / "track.txt"
    path.write_text("time v(ref)\n0 0\nnot numbers\n")
    assert run(path)[0] == 1
