import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from risinj.agreement import (AgreementError, deck_settling, model_settling, settling_difference,  # noqa: E402
                              start_read)
from risinj.loop import LoopParams  # noqa: E402

HAND = ROOT / "tests" / "cases" / "loop_hand_tt.toml"
PERIOD = 4e-9


def hand():
    return dataclasses.replace(LoopParams.load(HAND), strobe_delay=0.0)


def decaying(start, count=300, first=21e-9, skew=30e-12):
    """Edges of an acquisition whose error at the PFD decays from start, the divided edge's path
    into the PFD skew slower than the reference's."""
    reference = first + PERIOD * np.arange(count)
    places = start * np.exp(-np.arange(count) / 15.0)
    up = reference + 0.44e-9
    down = up + places
    return reference, down - 0.44e-9 - skew, up, down


def settle(reference, feedback, up, down, release=20e-9):
    return deck_settling(reference, feedback, up, down, release, reference[-1] + PERIOD)


def test_deck_settling_reads_the_pfd_and_the_pins_skew():
    edges, places, skew = settle(*decaying(-450e-12))
    assert skew == pytest.approx(-30e-12, abs=0.01e-12)
    assert edges[0] == pytest.approx(21e-9)
    assert places[0] == pytest.approx(-450e-12, abs=0.01e-12)
    assert places[15] == pytest.approx(-450e-12 / np.e, abs=0.01e-12)


def test_deck_settling_starts_at_the_edge_of_the_first_divided_edge_after_the_release():
    edges, _, _ = settle(*decaying(-450e-12), release=25.5e-9)
    # the divided edge at 28.52 ns belongs to the reference edge at 29 ns
    assert edges[0] == pytest.approx(29e-9)


def test_deck_settling_of_a_lagging_start_is_positive():
    _, places, skew = settle(*decaying(300e-12, skew=-10e-12))
    assert places[0] == pytest.approx(300e-12, abs=0.01e-12)
    assert skew == pytest.approx(10e-12, abs=0.01e-12)


def test_deck_settling_with_up_and_down_swapped_reads_the_other_side():
    reference, feedback, up, down = decaying(-450e-12)
    _, places, _ = settle(reference, feedback, down, up)
    assert places[0] == pytest.approx(450e-12, abs=0.01e-12)


def test_deck_settling_with_a_slip_fails():
    reference, feedback, up, down = decaying(-450e-12)
    down[100:] += 1.5e-9
    with pytest.raises(AgreementError, match="slip"):
        settle(reference, feedback, up, down)


def test_deck_settling_of_a_short_run_fails():
    with pytest.raises(AgreementError, match="needed"):
        settle(*decaying(-450e-12, count=60))


@pytest.mark.parametrize("garble", ["nan", "empty", "text", "late", "no pulses"])
def test_deck_settling_of_garbled_edges_fails(garble):
    reference, feedback, up, down = decaying(-450e-12)
    if garble == "nan":
        feedback[5] = float("nan")
    elif garble == "empty":
        feedback = []
    elif garble == "text":
        feedback = ["x"] * 3
    elif garble == "late":
        feedback = feedback[:2]
    else:
        down = down[:3]
    with pytest.raises(AgreementError):
        settle(reference, feedback, up, down, release=30e-9)


def test_model_settling_moves_a_fast_start_further_ahead():
    # 10 mV above the rest is 1.47 MHz fast, 1.47 ps earlier a cycle; the down pulse at the
    # cycle's end adds about 0.05 ps
    places = model_settling(hand(), 4, 0.0, (-100e-12, 10e-3, 10e-3), 3, 27.0)
    assert places[0] == pytest.approx(-100e-12)
    assert places[1] == pytest.approx(-101.5e-12, abs=0.1e-12)


@pytest.mark.parametrize("start", [-200e-12, 200e-12])
def test_model_settling_pulls_either_side_in(start):
    places = model_settling(hand(), 4, 0.0, (start, 0.0, 0.0), 30, 27.0)
    assert places[0] == pytest.approx(start)
    assert abs(places[15]) < abs(start) / 2
    assert np.sign(places[5]) == np.sign(start)


def test_model_settling_at_rest_stays():
    places = model_settling(hand(), 4, 0.0, (0.0, 0.0, 0.0), 20, 27.0)
    assert np.allclose(places, 0.0, atol=1e-15)


def test_start_read_is_after_a_leading_edge_and_before_a_lagging_one():
    assert start_read(20e-9, -1e-12) == pytest.approx(22e-9)
    assert start_read(20e-9, 1e-12) == pytest.approx(18e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_settling_difference_in_percent_of_the_initial_error(swap):
    deck = np.array([-100e-12, -50e-12, -20e-12, 0.0])
    model = np.array([-100e-12, -40e-12, -25e-12, 0.0])
    if swap:
        deck, model = model, deck
    share, worst = settling_difference(model, deck)
    assert share == pytest.approx(10.0)
    assert worst == 1


@pytest.mark.parametrize("order", [1, -1])
def test_settling_difference_takes_the_largest_wherever_it_lies(order):
    gaps = np.array([0.0, 3e-12, 12e-12, 5e-12, 1e-12])
    gaps = np.concatenate([[0.0], gaps[1:][::order]])
    deck = np.array([-60e-12, -30e-12, -10e-12, 5e-12, 2e-12])
    share, worst = settling_difference(deck + gaps, deck)
    assert share == pytest.approx(20.0)
    assert worst == (2 if order == 1 else 3)


@pytest.mark.parametrize("model, deck", [([1e-12, 2e-12], [-50e-12]), ([float("nan"), 1e-12], [-50e-12, 1e-12]),
                                         ([-5e-12, 0.0], [-5e-12, 0.0]), ("garbled", [-50e-12, 1e-12])])
def test_settling_difference_of_garbled_curves_fails(model, deck):
    with pytest.raises(AgreementError):
        settling_difference(model, deck)
