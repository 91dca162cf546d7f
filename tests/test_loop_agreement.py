import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.agreement import (AgreementError, acquisition_changes, deck_corrections, disagreement,  # noqa: E402
                              divider_places, injection_corrections, lock_lag, side, sine_curve)
from risinj.loop import Loop, LoopParams  # noqa: E402

HAND = Path(__file__).resolve().parent / "cases" / "loop_hand_tt.toml"
HALF = 125e-12


def hand(**changes):
    return dataclasses.replace(LoopParams.load(HAND), **changes)


def sine_correction(beta, error):
    return beta * HALF / (2 * math.pi) * math.sin(2 * math.pi * error / HALF)


def test_sine_curve_slope_is_one_less_beta():
    before, after = sine_curve(0.3)
    assert np.interp(1e-12, before, after) == pytest.approx(0.7e-12, rel=0.01)
    assert before[0] == after[0] == pytest.approx(-62.5e-12)


def test_sine_curve_needs_a_beta_below_one():
    with pytest.raises(AgreementError):
        sine_curve(1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_disagreement_takes_the_largest_cycle_in_both_orders(order):
    model = np.array([1.0, 2.0, 3.0, 4.0])[::order]
    deck = np.array([1.0, 2.0, 3.5, 5.0])[::order]
    assert disagreement(model, deck) == pytest.approx(20.0)


def test_disagreement_of_a_deck_that_does_not_move_fails():
    with pytest.raises(AgreementError):
        disagreement([0.1, 0.2], [0.0, 0.0])


def test_disagreement_of_unequal_lengths_fails():
    with pytest.raises(AgreementError):
        disagreement([0.1, 0.2], [0.1])


def test_disagreement_with_a_nan_fails():
    with pytest.raises(AgreementError):
        disagreement([0.1, float("nan")], [0.1, 0.2])


def test_lag_back_from_a_run_in_lock():
    beta, lag, drift = 0.28, 2.0e-12, 0.5e-12
    errors = [10e-12]
    for _ in range(8):
        errors.append(errors[-1] - sine_correction(beta, errors[-1]) + lag + drift)
    # the curve is sampled every 2.5 ps, so the sine is read to a few femtoseconds
    assert lock_lag(beta, errors, [drift] * 8) == pytest.approx(lag, abs=0.01e-12)


def test_deck_corrections_need_one_drift_less_than_errors():
    with pytest.raises(AgreementError):
        deck_corrections([1e-12, 2e-12, 3e-12], [0.0])


def test_injection_corrections_follow_the_curve():
    params = hand(strobe_delay=0.0, switch_pull=0.0)
    corrections = injection_corrections(params, 4, 0.0, 12.5e-12, [0.0] * 3, 27.0, tracking=False)
    # the hand curve corrects 12.5 ps by 3.274 ps
    assert corrections[0] == pytest.approx(3.274e-12, abs=0.01e-12)
    assert np.all(np.diff(corrections) < 0)


def test_injection_corrections_take_the_pulse_lag_off():
    params = hand(strobe_delay=0.0, switch_pull=1.0e-12)
    corrections = injection_corrections(params, 4, 0.0, 12.5e-12, [0.0], 27.0, tracking=False)
    assert corrections[0] == pytest.approx(2.274e-12, abs=0.01e-12)


def from_rest(placed):
    return [(placed, 0.0, 0.0), (0.0, 0.0, 0.0)]


def resting(starts, cycles):
    return [np.full(cycles, placed) for placed, _, _ in starts]


@pytest.mark.parametrize("placed", [-36e-12, 36e-12])
def test_first_acquisition_change_holds_the_proportional_step(placed):
    # 36 ps of 99 uA is 3.56 fC: 0.333 mV on C1 and C2 together, and 5.09 mV on C2 that has
    # decayed for about 2 ns with tau 13.1 ns when the control is read; C1 / (C1 + C2) of it shows
    params = hand(strobe_delay=0.0)
    changes = acquisition_changes(params, 4, 0.0, from_rest(placed), 4, 27.0, resting(from_rest(placed), 4))
    assert changes[0] == pytest.approx(math.copysign(4.42e-3, placed), rel=0.02)
    assert abs(changes[1]) < abs(changes[0])


def test_first_acquisition_change_follows_c2():
    # doubling C2 halves the step across it and makes tau 24.3 ns
    params = hand(strobe_delay=0.0, filter_c1=9.3e-12, filter_c2=1.4e-12)
    changes = acquisition_changes(params, 4, 0.0, from_rest(-36e-12), 4, 27.0, resting(from_rest(-36e-12), 4))
    assert changes[0] == pytest.approx(-(0.333e-3 + 9.3 / 10.7 * 2.546e-3 * math.exp(-2 / 24.3)), rel=0.02)


def test_acquisition_at_rest_does_not_move():
    changes = acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, from_rest(0.0), 4, 27.0, resting(from_rest(0.0), 4))
    assert np.allclose(changes, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_acquisition_from_a_charged_c2_relaxes_with_tau(order):
    # 5 mV across R decays by exp(-4 / 13.08) in a cycle, and C1 / (C1 + C2) of it shows
    starts = [(0.0, 0.0, -5e-3), (0.0, 0.0, 0.0)][::order]
    changes = acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, starts, 2, 27.0, resting(starts, 2))
    assert changes[0] == pytest.approx(-order * 10 / 10.7 * 5e-3 * (1 - math.exp(-4 / 13.08)), rel=0.03)


# the divided edge's side of the reference edge

def test_divider_places_read_a_leading_edge_as_negative():
    reference = np.arange(6) * 4e-9 + 1e-9
    places = divider_places(reference, reference - 30e-12, reference[1:4] + 0.2e-9)
    assert places == pytest.approx([-30e-12] * 3, abs=1e-16)
    # the edges swapped read the other side
    assert divider_places(reference - 30e-12, reference, reference[1:4]) == pytest.approx([30e-12] * 3, abs=1e-16)


@pytest.mark.parametrize("feedback, at", [([], [1e-9]), ([1e-9, 5e-9], []), ([1e-9, float("nan")], [1e-9]),
                                          ([1e-9], [9e-9])])
def test_divider_places_without_edges_fail(feedback, at):
    with pytest.raises(AgreementError):
        divider_places([1e-9, 5e-9, 9e-9], feedback, at)


@pytest.mark.parametrize("places, expected", [([-30e-12, -12e-12, -0.5e-12], -1), ([0.4e-12, 8e-12], 1),
                                              ([0.0, 0.0], 0), ([0.0, -2e-12], -1)])
def test_side_of_an_edge_that_stays(places, expected):
    assert side(places, "run") == expected


@pytest.mark.parametrize("order", [1, -1])
def test_side_of_an_edge_that_crosses_fails_in_both_orders(order):
    with pytest.raises(AgreementError, match="crosses"):
        side([-3e-12, -1e-12, 0.5e-12, 2e-12][::order], "run")


@pytest.mark.parametrize("places", [[], [float("nan"), 1e-12], [[1e-12, 2e-12]], "garbled"])
def test_side_of_garbled_places_fails(places):
    with pytest.raises(AgreementError):
        side(places, "run")


def test_acquisition_that_stays_ahead_holds():
    starts = from_rest(-36e-12)
    places = [np.linspace(-36e-12, -20e-12, 12), np.zeros(12)]
    changes = acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, starts, 12, 27.0, places)
    assert len(changes) == 12


@pytest.mark.parametrize("order", [1, -1])
def test_acquisition_whose_deck_edge_crosses_fails_in_both_orders(order):
    starts = [(-5e-12, 0.0, 0.0), (-1e-12, 0.0, 0.0)][::order]
    places = [np.linspace(-5e-12, 4e-12, 6), np.full(6, -1e-12)][::order]
    with pytest.raises(AgreementError, match="deck: the divided edge crosses"):
        acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, starts, 6, 27.0, places)


@pytest.mark.parametrize("order", [1, -1])
def test_acquisition_whose_model_edge_crosses_fails_in_both_orders(order):
    # 20 mV below the rest is about 3 MHz slow, so the model's edge drifts behind the reference edge
    starts = [(-5e-12, -0.02, -0.02), (-1e-12, 0.0, 0.0)][::order]
    places = [np.full(12, -5e-12), np.full(12, -1e-12)][::order]
    with pytest.raises(AgreementError, match="model: the divided edge crosses"):
        acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, starts, 12, 27.0, places)


def test_acquisition_whose_deck_and_model_sides_differ_fails():
    starts = from_rest(-36e-12)
    places = [np.full(4, 3e-12), np.zeros(4)]
    with pytest.raises(AgreementError, match="leads in one"):
        acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, starts, 4, 27.0, places)


@pytest.mark.parametrize("places", [[np.full(3, -36e-12), np.zeros(4)], [np.full(4, -36e-12)],
                                    [np.full(4, -36e-12), np.array([0.0, float("nan"), 0.0, 0.0])]])
def test_acquisition_with_garbled_deck_places_fails(places):
    with pytest.raises(AgreementError):
        acquisition_changes(hand(strobe_delay=0.0), 4, 0.0, from_rest(-36e-12), 4, 27.0, places)


def test_charge_steps_the_control_by_c2_and_shares_out():
    loop = Loop(hand())
    loop.add_charge(1e-15)
    assert loop.control == pytest.approx(1e-15 / 0.7e-12)
    assert loop.control_after(1e-6) == pytest.approx(1e-15 / 10.7e-12)
    assert loop.control_after(-1e-9) > loop.control
