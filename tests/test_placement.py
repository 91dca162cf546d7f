import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.placement import (PlacementError, beta_from_decay, beta_from_lock, counts_per_cycle, edge_delay, nearest_band,  # noqa: E402
                              pulse_balance, right_sign, slope)

REF = 4e-9
OUT = REF / 16


@pytest.mark.parametrize("frequencies, band", [({0: 3.93e9, 1: 3.985e9, 2: 4.03e9}, 1),
                                                ({0: 4.03e9, 1: 3.985e9, 2: 3.93e9}, 1),
                                                ({3: 3.99e9, 4: 4.02e9}, 3),
                                                ({3: 4.02e9, 4: 3.99e9}, 4)])
def test_nearest_band_in_either_order(frequencies, band):
    assert nearest_band(frequencies) == band


@pytest.mark.parametrize("frequencies", [{}, {0: float("nan"), 1: 4e9}, {0: -4e9}, {0: "4e9"}])
def test_nearest_band_garbled(frequencies):
    with pytest.raises(PlacementError):
        nearest_band(frequencies)


@pytest.mark.parametrize("delay", [65e-12, 187e-12, 240e-12])
def test_edge_delay_known(delay):
    source = 0.3e-9 + OUT * np.arange(64)
    target = source[::16] + delay
    assert edge_delay(source, target, OUT) == pytest.approx(delay, abs=1e-15)


def test_edge_delay_longer_than_a_period():
    source = 0.3e-9 + OUT * np.arange(64)
    assert edge_delay(source, source[3::16] + 2 * OUT + 40e-12, OUT) == pytest.approx(40e-12, abs=1e-15)


def test_edge_delay_no_target():
    with pytest.raises(PlacementError):
        edge_delay(1e-9 + OUT * np.arange(8), [0.1e-9, 0.2e-9], OUT)


@pytest.mark.parametrize("beta", [0.2, 0.28, 0.4])
def test_beta_known(beta):
    error = 2e-12 / beta
    assert beta_from_lock(REF - 2e-12, 3e-12 + error, REF + 2e-12, 3e-12 - error) == pytest.approx(beta, rel=1e-9)


def test_beta_wrong_sign_fails():
    with pytest.raises(PlacementError):
        beta_from_lock(REF - 2e-12, -7e-12, REF + 2e-12, 7e-12)


@pytest.mark.parametrize("values", [(REF + 2e-12, 7e-12, REF - 2e-12, -7e-12), (REF, float("nan"), REF + 1e-12, 0.0),
                                    (None, 1e-12, REF, 0.0)])
def test_beta_garbled(values):
    with pytest.raises(PlacementError):
        beta_from_lock(*values)


def test_counts_per_cycle():
    ref = 1e-9 + REF * np.arange(14)
    out = 1.01e-9 + OUT * np.arange(16 * 14)
    assert list(counts_per_cycle(ref, out, 5e-9, 10)) == [16] * 10
    # one output edge lost in the fourth cycle counted
    missing = np.delete(out, 16 * 4 + 3)
    counts = counts_per_cycle(ref, missing, 5e-9, 10)
    assert counts[3] == 15 and counts.sum() == 159


def test_counts_per_cycle_too_short():
    ref = 1e-9 + REF * np.arange(8)
    out = 1.01e-9 + OUT * np.arange(16 * 8)
    with pytest.raises(PlacementError):
        counts_per_cycle(ref, out, 5e-9, 10)


def test_slope_known_and_signed():
    time = np.linspace(0, 40e-9, 400)
    assert slope(time, 1e-3 + 2e3 * time, 5e-9, 35e-9) == pytest.approx(2e3, rel=1e-6)
    assert slope(time, 1e-3 - 2e3 * time, 5e-9, 35e-9) == pytest.approx(-2e3, rel=1e-6)
    with pytest.raises(PlacementError):
        slope(time, time, 50e-9, 60e-9)


def test_pulse_balance_sign_and_size():
    time = np.arange(0, 40e-9, 1e-12)
    phase = np.mod(time, REF)
    up = np.where(phase < 300e-12, 1.8, 0.0)
    down = np.where(phase < 100e-12, 1.8, 0.0)
    assert pulse_balance(time, up, down, 0.9, 0, 39.999e-9) * REF == pytest.approx(200e-12, abs=2e-12)
    assert pulse_balance(time, down, up, 0.9, 0, 39.999e-9) * REF == pytest.approx(-200e-12, abs=2e-12)


@pytest.mark.parametrize("error, movement, ok", [(1.0, -2.0, True), (-1.0, 2.0, True), (1.0, 2.0, False),
                                                 (-1.0, -2.0, False), (0.0, -1.0, False), (1.0, 0.0, False)])
def test_right_sign(error, movement, ok):
    assert right_sign(error, movement) is ok


def pull_in(beta, final, start, pulses=12):
    return final + (start - final) * (1 - beta) ** np.arange(pulses)


@pytest.mark.parametrize("beta, final, start", [(0.2, -33e-12, 0.0), (0.4, -33e-12, 0.0), (0.28, 12e-12, -20e-12)])
def test_beta_from_decay_known(beta, final, start):
    found, settled = beta_from_decay(pull_in(beta, final, start))
    assert found == pytest.approx(beta, rel=1e-6)
    assert settled == pytest.approx(final, abs=0.01e-12)


def test_beta_from_decay_growing_error_fails():
    with pytest.raises(PlacementError):
        beta_from_decay(-33e-12 + 5e-12 * 1.2 ** np.arange(12))


def test_beta_from_decay_overshoot_fails():
    with pytest.raises(PlacementError):
        beta_from_decay(pull_in(1.5, 0.0, 20e-12))


@pytest.mark.parametrize("errors", [[], [1e-12, 2e-12], np.full(12, 3e-12), [1e-12, float("nan")] * 6, ["a"] * 12])
def test_beta_from_decay_garbled(errors):
    with pytest.raises(PlacementError):
        beta_from_decay(errors)


def test_beta_from_a_deck_pull_in():
    errors = np.loadtxt(Path(__file__).parent / "cases" / "lock_beta_deck_tt.txt")
    found, settled = beta_from_decay(errors)
    assert found == pytest.approx(0.115, abs=0.005)
    assert settled == pytest.approx(-28.5e-12, abs=0.3e-12)
    # the same pull-in read with the sign of the errors swapped still gives beta, about the mirrored point
    mirrored, point = beta_from_decay(-errors)
    assert mirrored == pytest.approx(found, rel=1e-9) and point == pytest.approx(-settled, rel=1e-9)


def test_beta_from_a_start_near_the_midpoint():
    # the pull-in speeds up away from the midpoint before the geometric tail; beta is read from the tail
    head = np.array([0.0, -1.0, -3.0, -7.0, -14.0]) * 1e-12
    tail = pull_in(0.2, -40e-12, -14e-12 - 8e-12, 16)
    found, settled = beta_from_decay(np.concatenate([head, tail]))
    assert found == pytest.approx(0.2, rel=1e-6)
    assert settled == pytest.approx(-40e-12, abs=0.01e-12)
