import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.lock import LockError, judge  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402

REF = 4e-9
OUT = REF / 16


def edges(offset, cycles=80, out_period=OUT, start=1e-9, wobble=None):
    ref = start + REF * np.arange(cycles + 1)
    count = int((ref[-1] + REF - start) / out_period) + 2
    out = start + offset + out_period * np.arange(-1, count)
    if wobble is not None:
        out = out + wobble(out)
    return ref, out[out > 0]


def test_locked_offset_known():
    result = judge(*edges(37e-12))
    assert result.locked
    assert result.error_s == pytest.approx(37e-12, abs=0.01e-12)
    assert result.spread_s < 0.01e-12


def test_sign_of_error():
    result = judge(*edges(-37e-12))
    assert result.locked
    assert result.error_s == pytest.approx(-37e-12, abs=0.01e-12)


def test_twice_the_offset_is_told_apart():
    assert judge(*edges(74e-12)).error_s == pytest.approx(74e-12, abs=0.01e-12)


def test_error_near_the_wrap():
    result = judge(*edges(124e-12 + OUT / 2))
    assert result.locked
    assert result.error_s == pytest.approx(124e-12 - OUT / 2, abs=0.01e-12)


@pytest.mark.parametrize("ratio", [15, 17])
def test_wrong_count(ratio):
    result = judge(*edges(37e-12, out_period=REF / ratio))
    assert not result.counts_ok
    assert not result.locked


def test_slow_frequency_error_breaks_lock():
    result = judge(*edges(10e-12, out_period=OUT * (1 + 2e-5)))
    assert result.counts_ok
    assert not result.locked


def test_wobble_outside_spread():
    result = judge(*edges(10e-12, wobble=lambda t: 7e-12 * np.sin(2 * np.pi * t / 37e-9)))
    assert result.counts_ok
    assert result.spread_s == pytest.approx(7e-12, rel=0.05)
    assert not result.locked


def test_wobble_inside_spread():
    result = judge(*edges(10e-12, wobble=lambda t: 3e-12 * np.sin(2 * np.pi * t / 37e-9)))
    assert result.locked


@pytest.mark.parametrize("step, locked", [(2e-12, False), (0.5e-12, True)])
def test_drift_between_windows(step, locked):
    ref, out = edges(10e-12)
    late = out > ref[-26]
    out = out + np.where(late, step, 0.0)
    assert judge(ref, out).locked is locked


def test_settling_time():
    settle = 30 * REF
    ref, out = edges(20e-12, wobble=lambda t: np.where(t < 1e-9 + settle, 40e-12 * np.exp(-(t - 1e-9) / 100e-9), 0.0))
    result = judge(ref, out)
    assert result.locked
    assert result.settle_s == pytest.approx(settle, abs=REF)


def test_too_few_cycles():
    with pytest.raises(LockError):
        judge(*edges(0.0, cycles=20))


def test_no_output():
    ref, _ = edges(0.0)
    with pytest.raises(LockError):
        judge(ref, np.array([]))


def test_rising_edges_of_a_sine():
    time = np.arange(0, 60e-9, 2e-12)
    phase = 2 * np.pi * (time - 30e-12) / OUT
    tank = np.sin(phase)
    ref_wave = np.where(np.mod(time - 1e-9, REF) < REF / 2, 1.8, 0.0)
    ref = crossings(time, ref_wave, 0.9)
    result = judge(ref, crossings(time, tank, 0.0), window=12)
    assert result.error_s == pytest.approx(29e-12, abs=0.3e-12)
    falling = judge(ref, crossings(time, tank, 0.0, rising=False), window=12)
    assert abs(falling.error_s - result.error_s) == pytest.approx(OUT / 2, abs=0.5e-12)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 1\n2e-12 1 1\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][1] == 0.5


@pytest.mark.parametrize("text", ["", "time v(a)\n0 0\n1e-12 x\n", "v(a) time\n0 0\n1 1\n", "time v(a)\n0 0 0\n1 1 1\n", "time v(a)\n0 0\n0 1\n"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt")
