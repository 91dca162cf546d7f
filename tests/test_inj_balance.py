import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.injection import InjectionError, balance, crossing_direction, state_balance, strobe_delays  # noqa: E402

REF = 4e-9
F0 = 4e9


def stepped_tank(time, strobes, delay, frequency=F0):
    """A sine whose phase falls behind by delay at every strobe."""
    lag = np.zeros_like(time)
    for strobe in strobes:
        lag += np.where(time > strobe, delay, 0.0)
    return np.sin(2 * np.pi * frequency * (time - lag))


@pytest.mark.parametrize("delay", [3.7e-12, 0.2e-12, -1.0e-12])
@pytest.mark.parametrize("frequency", [F0, 4.02e9])
def test_strobe_delay_size_and_sign(delay, frequency):
    time = np.arange(0, 14e-9, 1e-12)
    strobes = 2.03e-9 + REF * np.arange(3)
    found = strobe_delays(time, stepped_tank(time, strobes, delay, frequency), strobes, 0.5 / F0)
    assert found == pytest.approx(np.full(3, delay), abs=0.01e-12)


def test_strobe_delay_needs_crossings_on_both_sides():
    time = np.arange(0, 14e-9, 1e-12)
    tank = np.where(time < 6e-9, np.sin(2 * np.pi * F0 * time), 1.0)
    with pytest.raises(InjectionError):
        strobe_delays(time, tank, [6.1e-9], 0.5 / F0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error", [0.0, 10e-12, -15e-12])
def test_crossing_direction(sign, error):
    time = np.arange(0, 10e-9, 1e-12)
    centres = 1e-9 + REF * np.arange(2)
    tank = sign * np.sin(2 * np.pi * F0 * (time - centres[0] - error))
    assert crossing_direction(time, tank, centres) == sign


def test_crossing_direction_refuses_a_slip():
    time = np.arange(0, 10e-9, 1e-12)
    centres = [1e-9, 1e-9 + 0.5 / F0]
    with pytest.raises(InjectionError):
        crossing_direction(time, np.sin(2 * np.pi * F0 * (time - 1e-9)), centres)


def test_balance_between_points_in_either_order():
    detunings = [-1.5e6, 0.0, 2e6, 4e6]
    held = [0.05, 0.02, -0.02, -0.08]
    assert balance(detunings, held) == pytest.approx(1e6)
    assert balance(detunings[::-1], held[::-1]) == pytest.approx(1e6)
    # the sign of the held voltage does not matter, only where it passes zero
    assert balance(detunings, [-value for value in held]) == pytest.approx(1e6)


def test_balance_outside_the_points_from_the_nearer_end():
    # falls 10 mV a MHz from the upper pair, so zero is 1 MHz beyond it
    assert balance([-2e6, 0.0, 2e6], [0.1, 0.03, 0.01]) == pytest.approx(3e6)
    assert balance([-2e6, 0.0, 2e6], [-0.01, -0.03, -0.1]) == pytest.approx(-3e6)


def test_balance_refuses_far_garbled_and_double():
    with pytest.raises(InjectionError):
        balance([0.0, 1e6], [0.10, 0.09])
    with pytest.raises(InjectionError):
        balance([0.0, 1e6], [0.01, np.nan])
    with pytest.raises(InjectionError):
        balance([0.0], [0.01])
    with pytest.raises(InjectionError):
        balance([0.0, 1e6, 2e6], [0.01, -0.01, 0.01])
    with pytest.raises(InjectionError):
        balance([0.0, 0.0], [0.01, -0.01])


def test_state_balance_needs_negative_feedback():
    # crossings earlier at higher detuning, held voltage rising 16 mV/ps as the crossing moves later
    offsets = np.array([6.8e-12, 2.0e-12, -4.8e-12])
    detunings = [-1.5e6, 0.0, 2e6]
    held = 16e-3 / 1e-12 * (offsets - 1.0e-12)
    value, slope = state_balance(offsets, held, detunings, 1)
    assert slope == pytest.approx(16e-3 / 1e-12)
    assert value == pytest.approx(2e6 * 1.0 / 6.8, rel=1e-6)
    value, slope = state_balance(offsets, -held, detunings, -1)
    assert slope == pytest.approx(-16e-3 / 1e-12)
    assert value == pytest.approx(2e6 * 1.0 / 6.8, rel=1e-6)


def test_state_balance_refuses_positive_feedback():
    # the sampler and pump of 3d7f405: held falling with the crossing, pump and oscillator positive
    offsets = np.array([6.8e-12, 2.0e-12, -4.8e-12])
    detunings = [-1.5e6, 0.0, 2e6]
    held = -16.7e-3 / 1e-12 * (offsets - 1.0e-12)
    with pytest.raises(InjectionError, match="positive feedback"):
        state_balance(offsets, held, detunings, 1)
    with pytest.raises(InjectionError, match="positive feedback"):
        state_balance(offsets, -held, detunings, -1)
    with pytest.raises(InjectionError):
        state_balance(offsets[:1], held[:1], detunings[:1], 1)
    with pytest.raises(InjectionError):
        state_balance(offsets, held, detunings[:2], 1)
    with pytest.raises(InjectionError):
        state_balance(offsets, held, [-1.5e6, float("nan"), 2e6], 1)
    with pytest.raises(InjectionError):
        state_balance(offsets, -held, detunings, 0)