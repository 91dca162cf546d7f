import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.behav import FitError, capacitance, parabola, scaled, shifted_delay, tank_fit  # noqa: E402

CLOAD = 40e-15


def tank(target, inductance, load):
    """Frequency of an ideal tank built from the expression, as the settling deck builds it."""
    def frequency(x):
        built = capacitance(target[0] + target[1] * x + target[2] * x * x) - CLOAD
        return 1 / (2 * math.pi * math.sqrt(inductance * (built + load)))
    return frequency


def test_parabola_known():
    assert parabola([(-0.4, 3.94e9), (0.0, 4.0e9), (0.4, 4.05e9)]) == pytest.approx(
        (4.0e9, 137.5e6, -31.25e6), rel=1e-9)


@pytest.mark.parametrize("points", [[(0, 1), (0, 2), (1, 3)], [(0, 1), (1, 2)], [(0, 1), (1, float("inf")), (2, 3)],
                                    [("a", 1), (1, 2), (2, 3)]])
def test_parabola_garbled(points):
    with pytest.raises(FitError):
        parabola(points)


@pytest.mark.parametrize("inductance, load", [(2.6e-9, 55e-15), (2.4e-9, 20e-15), (2.5e-9, 110e-15)])
def test_tank_fit_lands_on_the_wanted_frequencies(inductance, load):
    wanted = {-0.4: 3.937e9, 0.0: 4.0e9, 0.4: 4.058e9}
    start = parabola(list(wanted.items()))
    built = tank(start, inductance, load)
    measured = {x: built(x) for x in wanted}
    # the first run is off by several tens of MHz, the fitted one by well under 0.1 MHz
    assert max(abs(measured[x] - wanted[x]) for x in wanted) > 20e6
    fitted = tank(tank_fit(start, measured, wanted, CLOAD), inductance, load)
    for x, freq in wanted.items():
        assert fitted(x) == pytest.approx(freq, abs=0.05e6)


def test_tank_fit_needs_the_same_controls():
    with pytest.raises(FitError):
        tank_fit((4e9, 1.5e8, 0), {-0.4: 3.9e9, 0.0: 4e9, 0.4: 4.1e9}, {-0.3: 3.9e9, 0.0: 4e9, 0.4: 4.1e9}, CLOAD)


def test_tank_fit_garbled():
    with pytest.raises(FitError):
        tank_fit((4e9, 1.5e8, 0), {-0.4: 3.9e9, 0.0: float("nan"), 0.4: 4.1e9}, {-0.4: 3.9e9, 0.0: 4e9, 0.4: 4.1e9},
                 CLOAD)


def test_swing_scaled_both_ways():
    assert scaled(1.0e-3, 0.869, 0.878) == pytest.approx(0.98975e-3, rel=1e-5)
    assert scaled(1.0e-3, 0.878, 0.869) == pytest.approx(1.010357e-3, rel=1e-6)
    with pytest.raises(FitError):
        scaled(1.0e-3, 0.8, 0.0)


@pytest.mark.parametrize("wanted, measured, moved", [(187e-12, 71e-12, 416e-12 + 116e-12),
                                                     (71e-12, 187e-12, 416e-12 - 116e-12)])
def test_divider_delay_shift(wanted, measured, moved):
    assert shifted_delay(416e-12, wanted, measured, 250e-12) == pytest.approx(moved, abs=1e-15)


def test_divider_delay_stays_positive():
    assert shifted_delay(30e-12, 10e-12, 100e-12, 250e-12) == pytest.approx(190e-12, abs=1e-15)

