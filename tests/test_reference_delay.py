import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lock  # noqa: E402
from risinj.wave import WaveError  # noqa: E402


def square(time, delay, period=4e-9):
    return np.where(np.mod(time - delay, period) < period / 2, 1.8, 0.0)


def write(folder, receiver, feedback):
    time = np.arange(0, lock.FREE_STOP, 2e-12)
    columns = [time, square(time, 0.0), square(time, receiver), square(time, feedback),
               np.sin(2 * np.pi * 4e9 * time), -np.sin(2 * np.pi * 4e9 * time)]
    names = "time v(ref) v(xdut.refc) v(xdut.fb_i) v(xdut.tank_p) v(xdut.tank_n)"
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=names, comments="")


@pytest.mark.parametrize("receiver, feedback", [(150e-12, 1.3e-9), (300e-12, 3.7e-9)])
def test_divider_ahead_by_the_set_error(tmp_path, receiver, feedback):
    write(tmp_path, receiver, feedback)
    delay = lock.reference_delay(tmp_path, 1.8)
    # the received reference edge that the first feedback edge after the release meets
    first = feedback + 4e-9 * np.ceil((lock.RELEASE - feedback) / 4e-9)
    received = delay + receiver + 4e-9 * np.round((first - delay - receiver) / 4e-9)
    assert first - received == pytest.approx(lock.PFD_ERROR, abs=5e-12)


def test_receiver_delay_out_of_range(tmp_path):
    write(tmp_path, -200e-12, 1.3e-9)
    with pytest.raises(WaveError):
        lock.reference_delay(tmp_path, 1.8)


def test_missing_wave(tmp_path):
    with pytest.raises(WaveError):
        lock.reference_delay(tmp_path, 1.8)
