import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.injection import InjectionError, beta, step_beta, between_rates, cycle_errors, next_point, spur_at_offsets, tracking_run  # noqa: E402
from risinj.injection import feeds_back, loop_sense  # noqa: E402

REF = 4e-9
F0 = 4e9


@pytest.mark.parametrize("error", [7e-12, -7e-12, 40e-12])
def test_cycle_errors_sign_and_size(error):
    centres = 1e-9 + REF * np.arange(5)
    time = np.arange(0, 21e-9, 2e-12)
    # the tank crosses error after every pulse centre
    tank = np.sin(2 * np.pi * F0 * (time - centres[0] - error))
    found = cycle_errors(time, tank, centres, 0.5 / F0)
    assert found == pytest.approx(np.full(5, error), abs=0.02e-12)


def test_cycle_errors_need_crossings():
    time = np.arange(0, 21e-9, 2e-12)
    with pytest.raises(InjectionError):
        cycle_errors(time, np.ones_like(time), [5e-9], 0.5 / F0)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
@pytest.mark.parametrize("known", [0.3, 0.6])
def test_beta_from_a_decay(step, known):
    settled = 1.5e-12
    errors = settled + step * (1 - known) ** np.arange(6)
    assert beta(errors, settled) == pytest.approx(known, abs=1e-9)


def test_beta_refuses_growth_short_and_garbled_runs():
    with pytest.raises(InjectionError):
        beta([1e-12, 2e-12, 4e-12], 0.0)
    with pytest.raises(InjectionError):
        beta([1e-12, 0.5e-12], 0.0)
    with pytest.raises(InjectionError):
        beta([1e-12, np.nan, 0.2e-12], 0.0)
    with pytest.raises(InjectionError):
        beta([0.0, 0.0, 0.0], 0.0)


HELD = [-0.06, 0.0, 0.06]
SLOPE = -15e-3 / 1e-12


def test_spur_at_both_offsets_larger_first():
    result = spur_at_offsets(HELD, [-35.0, -50.0, -45.0], SLOPE, 3e-12)
    # +3 ps reads -45 mV, three quarters of the way from 0 to -60 mV in amplitude
    assert result["plus"] == pytest.approx(20 * np.log10(0.25 * 10 ** -2.5 + 0.75 * 10 ** -1.75), abs=0.01)
    assert result["minus"] == pytest.approx(20 * np.log10(0.25 * 10 ** -2.5 + 0.75 * 10 ** -2.25), abs=0.01)
    assert result["worst"] == result["plus"]


def test_spur_at_both_offsets_larger_second():
    result = spur_at_offsets(HELD, [-45.0, -50.0, -35.0], SLOPE, 3e-12)
    assert result["worst"] == result["minus"]
    assert result["worst"] == pytest.approx(-37.0, abs=0.05)


def test_spur_where_the_held_voltage_turns_back():
    # the held voltage passes -45 mV twice; the larger spur of the two places counts
    held = [-0.06, 0.06, -0.09]
    result = spur_at_offsets(held, [-50.0, -60.0, -40.0], SLOPE, 3e-12)
    assert result["plus"] == pytest.approx(20 * np.log10(0.3 * 10 ** -3 + 0.7 * 10 ** -2), abs=0.01)
    assert result["worst"] == result["plus"]


def test_spur_outside_the_points_fails():
    with pytest.raises(InjectionError):
        spur_at_offsets(HELD, [-35.0, -50.0, -45.0], SLOPE, 5e-12)
    with pytest.raises(InjectionError):
        spur_at_offsets([-0.06, 0.06], [-40.0, float("nan")], SLOPE, 3e-12)


@pytest.mark.parametrize("detune", [3e6, -3e6])
def test_rates_between_pulses(detune):
    centres = 1e-9 + REF * np.arange(4)
    time = np.arange(0, 17e-9, 2e-12)
    tank = np.sin(2 * np.pi * (F0 + detune) * time)
    rates = between_rates(time, tank, centres, 0.5 / F0)
    assert -rates * F0 == pytest.approx(np.full(4, detune), rel=0.01)


def test_next_point_none_when_both_targets_are_reached():
    assert next_point([-1e6, 0.0, 1e6], HELD, SLOPE, 3e-12, 1e6, 4e6) is None


@pytest.mark.parametrize("order", [1, -1])
def test_next_point_toward_the_missing_target(order):
    # held 20 mV per MHz, -100 mV at zero; -3 ps wants +45 mV, reached at 7.25 MHz (or -7.25 reversed)
    detunings = np.array([-1.5e6, 0.0, 2e6, 4e6])
    held = order * (0.02 * detunings / 1e6) - 0.1
    found = next_point(detunings, held, SLOPE, 3e-12, 1e6, 4e6)
    # reversed, +3 ps (-45 mV) is the first missing target, reached at -2.75 MHz
    assert found == pytest.approx(7.5e6 if order == 1 else -3.0e6)


def test_next_point_steps_at_least_the_shortest():
    # -45 mV is reached at 2.75 MHz, under the shortest step of 1.5 MHz from the last point
    held = [-0.100, -0.080, -0.060]
    assert next_point([0.0, 1e6, 2e6], held, SLOPE, 3e-12, 1.5e6, 4e6) == pytest.approx(3.5e6)


def test_next_point_below_the_points():
    # -45 mV is reached 3.17 MHz beyond the lower end, either way round
    held = [0.050, 0.080, 0.110]
    assert next_point([0.0, 1e6, 2e6], held, SLOPE, 3e-12, 1e6, 4e6) == pytest.approx(-3.4167e6, abs=1e3)
    assert next_point([0.0, 1e6, 2e6], held[::-1], SLOPE, 3e-12, 1e6, 4e6) == pytest.approx(5.4167e6, abs=1e3)


def test_next_point_refuses_garbled_points():
    with pytest.raises(InjectionError):
        next_point([0.0, 1e6], [0.01, float("nan")], SLOPE, 3e-12, 1e6, 4e6)
    with pytest.raises(InjectionError):
        next_point([1e6, 0.0], [0.01, 0.02], SLOPE, 3e-12, 1e6, 4e6)
    with pytest.raises(InjectionError):
        next_point([0.0, 1e6], [0.01, 0.02], 0.0, 3e-12, 1e6, 4e6)
    with pytest.raises(InjectionError):
        next_point([0.0], [0.01], SLOPE, 3e-12, 1e6, 4e6)
    with pytest.raises(InjectionError):
        next_point([0.0, 1e6], [0.01, 0.02], SLOPE, 3e-12, 4e6, 1e6)


def test_tracking_run_takes_the_state_that_feeds_back():
    # the first two points read the other lock state, where the held voltage rises with the
    # detuning; with a pump and oscillator of positive sign only the falling state feeds back
    detunings = [-3e6, -1.5e6, 0.0, 2e6, 4e6]
    held = [-0.233, -0.174, 0.112, 0.053, 0.010]
    assert tracking_run(detunings, held, [0, 0, 1, 1, 1], 1) == (2, 4)
    assert tracking_run(detunings[::-1], held[::-1], [1, 1, 1, 0, 0], 1) == (0, 2)
    assert tracking_run(detunings, held, [0, 0, 1, 1, 1], -1) == (0, 1)


def test_tracking_run_longest_of_two():
    detunings = [-3e6, -1.5e6, 0.0, 2e6, 4e6]
    held = [0.09, 0.06, -0.16, -0.13, -0.10]
    assert tracking_run(detunings, held, [0, 0, 1, 1, 1], 1) == (0, 1)
    held = [0.12, 0.09, 0.06, 0.03, 0.00]
    assert tracking_run(detunings, held, [0, 0, 1, 1, 1], 1) == (2, 4)


def test_tracking_run_fails_without_feedback():
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 2e6], [-0.1, 0.2], [0, 0], 1)
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 2e6], [0.1, -0.2], [0, 0], -1)
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 0.0, 2e6], [0.1, 0.0, -0.1], [0, 1, 0], 1)
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 2e6], [0.1, float("nan")], [0, 0], 1)
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 2e6], [0.1, 0.0], [0], 1)
    with pytest.raises(InjectionError):
        tracking_run([-1.5e6, 2e6], [0.1, 0.0], [0, 0], 0)


def stepped_run(early, late=None, drift=0.0, start=-12e-12, step=20e-12, first=12, cycles=5, count=24, lock=2e-12,
                pull_in=0.4):
    """Errors of a lock whose lock point moves by drift a cycle, with the reference stepped late by step
    at cycle first and back cycles later; an early tank decays by 1 - early a cycle, a late one by
    1 - late, and the start by 1 - pull_in."""
    late = early if late is None else late
    errors, deviation, ratio = [], start - lock, 1 - pull_in
    for cycle in range(count):
        if cycle == first:
            deviation, ratio = deviation - step, 1 - early
        if cycle == first + cycles:
            deviation, ratio = deviation + step, 1 - late
        errors.append(lock + drift * (cycle - first) + deviation)
        deviation *= ratio
    return np.array(errors)


@pytest.mark.parametrize("known", [0.2, 0.27, 0.4])
def test_step_beta_known(known):
    early, late, residual = step_beta(stepped_run(known), 12, 5, 20e-12)
    assert early == pytest.approx(known, abs=2e-3)
    assert late == pytest.approx(known, abs=2e-3)
    assert residual < 0.01e-12


def test_step_beta_early_and_late_apart():
    for early_known, late_known in ((0.2, 0.3), (0.3, 0.2)):
        early, late, _ = step_beta(stepped_run(early_known, late_known), 12, 5, 20e-12)
        assert early == pytest.approx(early_known, abs=3e-3)
        assert late == pytest.approx(late_known, abs=3e-3)


@pytest.mark.parametrize("drift", [-0.5e-12, 0.5e-12])
def test_step_beta_carries_a_drift(drift):
    errors = stepped_run(0.27, drift=drift)
    early, late, _ = step_beta(errors, 12, 5, 20e-12)
    assert early == pytest.approx(0.27, abs=3e-3)
    assert late == pytest.approx(0.27, abs=3e-3)
    # the two steps read on their own disagree by far more, in the order of the drift's sign
    settled = float(np.mean(errors[9:12]))
    up, down = beta(errors[12:17], settled), beta(errors[17:22], settled)
    assert abs(up - down) > 0.05
    assert (up < down) == (drift < 0)


def test_step_beta_sign_of_the_step():
    # a run stepped early read as stepped late fits no decay
    with pytest.raises(InjectionError):
        step_beta(stepped_run(0.27, step=-20e-12), 12, 5, 20e-12)


def test_step_beta_garbled():
    errors = stepped_run(0.27)
    with pytest.raises(InjectionError):
        step_beta(errors[:15], 12, 5, 20e-12)
    with pytest.raises(InjectionError):
        step_beta(np.where(np.arange(24) == 14, np.nan, errors), 12, 5, 20e-12)
    with pytest.raises(InjectionError):
        step_beta(errors, 12, 5, 0.0)
    with pytest.raises(InjectionError):
        step_beta("garbled", 12, 5, 20e-12)


def test_loop_sense_from_pump_and_oscillator():
    assert loop_sense(2.07e-6, 150e6) == 1
    assert loop_sense(-2.07e-6, 150e6) == -1
    assert loop_sense(2.07e-6, -150e6) == -1
    for gm, kvco in ((0.0, 150e6), (2e-6, 0.0), (float("nan"), 150e6), (2e-6, float("inf"))):
        with pytest.raises(InjectionError):
            loop_sense(gm, kvco)


def test_feeds_back_against_the_detuning():
    # a held voltage rising 50 mV/MHz through a pump and oscillator of positive sign pushes further
    assert not feeds_back([-1.5e6, 0.0, 2e6], [-0.075, 0.0, 0.1], 1)
    assert feeds_back([-1.5e6, 0.0, 2e6], [0.075, 0.0, -0.1], 1)
    assert feeds_back([-1.5e6, 0.0, 2e6], [-0.075, 0.0, 0.1], -1)
    with pytest.raises(InjectionError):
        feeds_back([-1.5e6, 0.0, 2e6], [0.075, 0.0, -0.1], 2)
