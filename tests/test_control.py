import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.tuning import TuningError, control_for, frequency_at  # noqa: E402

# 145 MHz/V with a slight bend, 4.007 GHz at zero control
CURVE = [(-0.2, 4.007e9 - 0.2 * 150e6), (0.0, 4.007e9), (0.2, 4.007e9 + 0.2 * 140e6)]


def test_known_control():
    assert control_for(CURVE, 4.0e9) == pytest.approx(-7e6 / 145e6, rel=0.01)


def test_round_trip():
    control = control_for(CURVE, 4.02e9)
    assert frequency_at(CURVE, control) == pytest.approx(4.02e9, abs=1.0)


def test_points_in_any_order():
    shuffled = [CURVE[2], CURVE[0], CURVE[1]]
    assert control_for(shuffled, 4.0e9) == pytest.approx(control_for(CURVE, 4.0e9))


def test_falling_curve():
    falling = [(control, 8.014e9 - freq) for control, freq in CURVE]
    assert control_for(falling, 4.0e9) == pytest.approx(7e6 / 145e6, rel=0.01)


def test_target_outside():
    with pytest.raises(TuningError):
        control_for(CURVE, 4.1e9)


@pytest.mark.parametrize("points", [CURVE[:2], [(0, 1), (0, 2), (1, 3)], [(0, 4e9), (0.1, float("nan")), (0.2, 4.1e9)],
                                    [(0, 4e9), (0.1, 3.9e9), (0.2, 4.1e9)], [("a", 1), (0, 2), (1, 3)]])
def test_bad_points(points):
    with pytest.raises(TuningError):
        control_for(points, 4.0e9)
