import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from tune import ResonanceError, read_sweep, resonance  # noqa: E402
from risinj.tuning import TuningError, summarize  # noqa: E402

VTUNES = (-0.30, -0.13, 0.0, 0.13, 0.30)


def tank(freqs, inductance, capacitance, conductance):
    omega = 2 * math.pi * np.asarray(freqs)
    return 1.0 / (conductance + 1j * (omega * capacitance - 1.0 / (omega * inductance)))


@pytest.mark.parametrize("conductance", [0.5e-3, -2.3e-3])
def test_lc_resonance(conductance):
    # 7.5 nH with 200 fF resonates at 4.1094 GHz
    freqs = np.linspace(3e9, 5e9, 1001)
    expected = 1 / (2 * math.pi * math.sqrt(7.5e-9 * 200e-15))
    found = resonance(freqs, tank(freqs, 7.5e-9, 200e-15, conductance))
    assert found == pytest.approx(expected, rel=1e-4)
    assert found == pytest.approx(4.1094e9, rel=1e-3)


def test_no_resonance_in_sweep():
    freqs = np.linspace(3e9, 3.5e9, 101)
    with pytest.raises(ResonanceError):
        resonance(freqs, tank(freqs, 7.5e-9, 200e-15, 1e-3))


def test_not_finite():
    freqs = np.linspace(3e9, 5e9, 101)
    impedance = tank(freqs, 7.5e-9, 200e-15, 1e-3)
    impedance[10] = complex("nan")
    with pytest.raises(ResonanceError):
        resonance(freqs, impedance)


def test_garbled_and_missing_sweep():
    with pytest.raises(ResonanceError):
        read_sweep(os.path.join(ROOT, "tests", "cases", "tune_sweep_garbled.txt"))
    with pytest.raises(ResonanceError):
        read_sweep(os.path.join(ROOT, "tests", "cases", "no_such_sweep.txt"))


def table(centres, spans, order=1):
    """Straight tuning lines; spans are each band's reach over the search window, in GHz."""
    rows = []
    for band, (centre, span) in enumerate(zip(centres, spans)):
        for vtune in VTUNES:
            rows.append((band, vtune, centre + span * vtune / 0.26))
    return rows if order > 0 else rows[::-1]


def test_known_overlap():
    # steps of 50 MHz and 60 MHz search-window spans: (60 - 50) / 50 = 20%
    centres = [3.85 + 0.05 * band for band in range(8)]
    figures = summarize(table(centres, [0.06] * 8))
    assert figures["overlap_min_pct"] == pytest.approx(20.0, abs=1e-6)
    assert figures["step_mhz"] == pytest.approx(50.0, abs=1e-6)
    assert figures["fine_mhz"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("narrow", [1, 5])
def test_worst_pair_either_order(order, narrow):
    centres = [3.85 + 0.05 * band for band in range(8)]
    spans = [0.06] * 8
    spans[narrow] = 0.04
    spans[narrow + 1] = 0.04
    figures = summarize(table(centres, spans, order))
    # the pair of two narrow bands reaches 40 MHz over a 50 MHz step
    assert figures["overlap_min_pct"] == pytest.approx(-20.0, abs=1e-6)
    assert (figures["pair_low_band"], figures["pair_high_band"]) == (narrow, narrow + 1)


def test_missing_point():
    rows = [row for row in table([3.9 + 0.05 * band for band in range(8)], [0.06] * 8)
            if not (row[0] == 3 and row[1] == 0.13)]
    with pytest.raises(TuningError):
        summarize(rows)
