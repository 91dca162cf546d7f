import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.netlist import reference_pwl  # noqa: E402
from risinj.wave import crossings  # noqa: E402


def waveform(text):
    values = np.array([float(item) for item in text.split()]).reshape(-1, 2)
    time = np.linspace(0, values[-1, 0], 200001)
    return time, np.interp(time, values[:, 0], values[:, 1])


def test_edges_where_placed():
    edges = [1.0e-9, 5.02e-9, 9.0e-9]
    time, level = waveform(reference_pwl(edges, 4e-9, 1.8, 14e-9))
    assert crossings(time, level, 0.9, True) == pytest.approx(np.array(edges) + 25e-12, abs=0.2e-12)
    assert crossings(time, level, 0.9, False) == pytest.approx(np.array(edges) + 2.025e-9, abs=0.2e-12)
    assert level.max() == pytest.approx(1.8)


def test_stop_before_the_last_edge_ends_after_it():
    values = [float(item) for item in reference_pwl([1e-9], 4e-9, 1.8, 0.5e-9).split()]
    times = values[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
