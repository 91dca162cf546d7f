import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.behav import FitError, event_kicks, phase_crossings, pull_fit, strobe_kicks  # noqa: E402

FNOM = 4e9


def kick(phase):
    return -0.0148 + 0.004 * np.cos(2 * np.pi * phase) - 0.002 * np.sin(4 * np.pi * phase)


def supply(phase):
    return 0.0012 * np.sin(2 * np.pi * phase) + 0.0005 * np.cos(4 * np.pi * phase)


def kicked_tank(freq, strobes, law, stop=80e-9, start_phase=0.3, events=()):
    """Rising crossings of a tank at freq whose phase steps by law(phase at the strobe) at each strobe,
    and by each other law at its own events."""
    time = np.arange(0.0, stop, 0.5e-12)
    theta = start_phase + freq * time
    kicks = sorted([(strobe, law) for strobe in strobes] + [(at, rule) for times, rule in events for at in times],
                   key=lambda pair: pair[0])
    for strobe, rule in kicks:
        at = np.interp(strobe, time, theta)
        theta[time >= strobe] += rule(np.mod(at, 1.0))
    whole = np.arange(np.ceil(theta[0]), np.floor(theta[-1]) + 1)
    return np.interp(whole, theta, time)


def test_kicks_and_frequency_known():
    strobes = 0.6e-9 + 4e-9 * np.arange(19)
    tank = kicked_tank(FNOM + 15.6e6, strobes, kick)
    phases, steps, freq = strobe_kicks(tank, strobes, FNOM, 150e-12, 20e-12)
    assert freq == pytest.approx(FNOM + 15.6e6, abs=1e3)
    assert len(steps) == len(strobes)
    assert np.max(np.abs(steps - kick(phases))) < 1e-6


def test_kick_sign_and_size():
    strobes = 0.6e-9 + 4e-9 * np.arange(10)
    ahead = kicked_tank(FNOM, strobes, lambda p: 0.01 + 0 * p, stop=42e-9)
    _, steps, _ = strobe_kicks(ahead, strobes, FNOM, 150e-12, 20e-12)
    assert steps == pytest.approx(np.full(len(strobes), 0.01), abs=1e-6)
    behind = kicked_tank(FNOM, strobes, lambda p: -0.02 + 0 * p, stop=42e-9)
    _, steps, _ = strobe_kicks(behind, strobes, FNOM, 150e-12, 20e-12)
    assert steps == pytest.approx(np.full(len(strobes), -0.02), abs=1e-6)


def test_kicks_garbled():
    strobes = 0.6e-9 + 4e-9 * np.arange(10)
    tank = kicked_tank(FNOM, strobes, kick, stop=42e-9)
    with pytest.raises(FitError):
        strobe_kicks(tank[::-1], strobes, FNOM, 150e-12, 20e-12)
    with pytest.raises(FitError):
        strobe_kicks(tank, strobes, FNOM, 4e-9, 20e-12)
    with pytest.raises(FitError):
        strobe_kicks(tank[:5], strobes, FNOM, 150e-12, 20e-12)


def test_pull_fit_known():
    phases = np.linspace(0, 1, 17, endpoint=False) + 0.013
    assert pull_fit(phases, kick(phases)) == pytest.approx((-0.0148, 0.004, 0.0, 0.0, -0.002), abs=1e-9)


def test_pull_fit_needs_the_whole_cycle():
    phases = np.linspace(0.0, 0.7, 20)
    with pytest.raises(FitError):
        pull_fit(phases, kick(phases))
    with pytest.raises(FitError):
        pull_fit(phases[:5], kick(phases[:5]))
    with pytest.raises(FitError):
        pull_fit(np.linspace(0, 1, 20), np.full(20, np.nan))


def test_phase_crossings_known():
    time = np.linspace(0.0, 10e-9, 501)
    edges = phase_crossings(time, np.full(len(time), 0.25), FNOM)
    assert edges[:3] == pytest.approx((np.arange(1, 4) - 0.25) / FNOM, abs=1e-16)
    # a phase rising at 1 MHz moves the tank up by 1 MHz
    edges = phase_crossings(time, 1e6 * time, FNOM)
    assert np.median(np.diff(edges)) == pytest.approx(1 / (FNOM + 1e6), rel=1e-9)


def test_phase_crossings_garbled():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(FitError):
        phase_crossings(time, -FNOM * time * 2, FNOM)
    with pytest.raises(FitError):
        phase_crossings(time, np.zeros(5), FNOM)


def test_two_kinds_of_kick_told_apart():
    strobes = 0.6e-9 + 4e-9 * np.arange(19)
    falls = 2.7e-9 + 4e-9 * np.arange(19)
    tank = kicked_tank(FNOM - 15.6e6, strobes, kick, events=[(falls, supply)])
    found, freq = event_kicks(tank, [(strobes, 150e-12, 20e-12), (falls, 350e-12, 350e-12)], FNOM)
    assert freq == pytest.approx(FNOM - 15.6e6, abs=1e3)
    (at_strobe, strobe_steps), (at_fall, fall_steps) = found
    assert len(strobe_steps) == len(fall_steps) == 19
    assert np.max(np.abs(strobe_steps - kick(at_strobe))) < 1e-6
    assert np.max(np.abs(fall_steps - supply(at_fall))) < 1e-6
    # the small kick is not folded into the frequency or the strobe's kick
    assert pull_fit(at_fall, fall_steps) == pytest.approx((0.0, 0.0, 0.0012, 0.0005, 0.0), abs=1e-7)


def test_kick_left_out_goes_into_the_line():
    strobes = 0.6e-9 + 4e-9 * np.arange(19)
    falls = 2.7e-9 + 4e-9 * np.arange(19)
    tank = kicked_tank(FNOM, strobes, lambda p: 0 * p, events=[(falls, lambda p: 0.002 + 0 * p)])
    _, _, freq = strobe_kicks(tank, strobes, FNOM, 150e-12, 20e-12)
    # the strobes' steps take some of it, the line the rest
    assert 0.25e6 < freq - FNOM < 1e6
    found, freq = event_kicks(tank, [(strobes, 150e-12, 20e-12), (falls, 350e-12, 350e-12)], FNOM)
    assert freq == pytest.approx(FNOM, abs=1e3)
    assert found[1][1] == pytest.approx(np.full(19, 0.002), abs=1e-6)
    assert found[0][1] == pytest.approx(np.zeros(19), abs=1e-6)


def test_event_kicks_garbled():
    strobes = 0.6e-9 + 4e-9 * np.arange(10)
    falls = 2.7e-9 + 4e-9 * np.arange(10)
    tank = kicked_tank(FNOM, strobes, kick, stop=42e-9)
    with pytest.raises(FitError):
        event_kicks(tank, [], FNOM)
    with pytest.raises(FitError):
        event_kicks(tank, [(strobes, 150e-12, 20e-12), (falls[::-1], 350e-12, 350e-12)], FNOM)
    # windows that leave no crossing between a strobe and the next fall
    with pytest.raises(FitError):
        event_kicks(tank, [(strobes, 150e-12, 20e-12), (falls, 2.2e-9, 350e-12)], FNOM)
    with pytest.raises(FitError):
        event_kicks(tank, [(strobes, 150e-12, 20e-12), (falls, -1e-12, 350e-12)], FNOM)
