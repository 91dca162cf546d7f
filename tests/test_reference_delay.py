import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.placement import PlacementError, injection_placement, pfd_placement, tank_errors  # noqa: E402

REF = 4e-9
OUT = REF / 16
RELEASE = 20e-9


def square_edges(delay, stop=RELEASE, period=REF):
    return delay + period * np.arange(int((stop - delay) / period) + 1)


@pytest.mark.parametrize("receiver, feedback, error", [(150e-12, 1.3e-9, -0.45e-9), (300e-12, 3.7e-9, 0.2e-9),
                                                       (80e-12, 0.4e-9, -30e-12)])
def test_divider_placed_at_the_set_error(receiver, feedback, error):
    pad = square_edges(0.0)
    delay, found = pfd_placement(pad, pad + receiver, square_edges(feedback), RELEASE, error, REF)
    assert found == pytest.approx(receiver, abs=1e-15)
    first = feedback + REF * np.ceil((RELEASE - feedback) / REF)
    received = delay + receiver + REF * np.round((first - delay - receiver) / REF)
    assert first - received == pytest.approx(error, abs=0.1e-12)


def test_receiver_delay_out_of_range():
    pad = square_edges(0.0)
    with pytest.raises(PlacementError):
        pfd_placement(pad, pad - 200e-12, square_edges(1.3e-9), RELEASE, -0.4e-9, REF)


@pytest.mark.parametrize("garbled", [[], [1e-9], [2e-9, 1e-9, 3e-9], ["x", "y", "z"], [1e-9, float("nan"), 3e-9]])
def test_garbled_edges(garbled):
    pad = square_edges(0.0)
    with pytest.raises(PlacementError):
        pfd_placement(pad, pad + 1e-10, garbled, RELEASE, -0.4e-9, REF)


@pytest.mark.parametrize("lock_offset, start", [(520e-12, 55e-12), (520e-12, -55e-12), (1.9e-9, 62.5e-12)])
def test_tank_placed_from_its_lock_point(lock_offset, start):
    tank = 7e-12 + OUT * np.arange(int(RELEASE / OUT))
    delay = injection_placement(tank, RELEASE, lock_offset, start, REF)
    pads = delay + REF * np.arange(10)
    pads = pads[pads + lock_offset >= RELEASE - OUT][:1]
    crossing = tank[-1] + OUT * np.ceil((pads + lock_offset - tank[-1]) / OUT - 0.5)
    assert crossing - (pads + lock_offset) == pytest.approx(start, abs=0.1e-12)


def test_tank_errors_known_and_of_either_sign():
    ref = 1e-9 + REF * np.arange(12)
    rising = 1e-9 + 500e-12 + 12e-12 + OUT * np.arange(-4, 200)
    falling = rising + OUT / 2
    errors = tank_errors(ref, rising, falling, 500e-12, OUT)
    assert errors == pytest.approx(np.full(12, 12e-12), abs=1e-15)
    # the falling crossing on the pulse is the other lock state, found as well
    errors = tank_errors(ref, rising + OUT / 2 - 20e-12, falling + OUT / 2 - 20e-12, 500e-12, OUT)
    assert errors == pytest.approx(np.full(12, -8e-12), abs=1e-15)


def test_tank_errors_without_crossings():
    ref = 1e-9 + REF * np.arange(12)
    with pytest.raises(PlacementError):
        tank_errors(ref, [], [], 500e-12, OUT)
