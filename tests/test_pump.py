import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.pump import (PumpError, cycle_average, flatness, gain_change, offset_ps, small_error_gain,  # noqa: E402
                         transconductance, worst_magnitude)
from risinj.wave import WaveError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


def pulse_wave():
    wave = read_wrdata(CASES / "pump_pulse.txt")
    return wave["time"], wave["i(vfl)"]


# cycle average

def test_pulse_train_average_known():
    # 80 uA for 300 ps and 1 uA for 3.7 ns in every 4 ns cycle
    assert cycle_average(*pulse_wave(), PERIOD, 3) == pytest.approx(6.925e-6, rel=0.005)


def test_average_follows_pulse_height():
    time, current = pulse_wave()
    doubled = cycle_average(time, 2 * current, PERIOD, 3)
    assert doubled == pytest.approx(2 * cycle_average(time, current, PERIOD, 3), rel=1e-9)


def test_average_keeps_sign():
    time, current = pulse_wave()
    assert cycle_average(time, -current, PERIOD, 2) == pytest.approx(-6.925e-6, rel=0.005)


def test_more_cycles_than_the_run_fails():
    with pytest.raises(PumpError):
        cycle_average(*pulse_wave(), PERIOD, 6)


def test_run_cut_short_fails():
    time, current = pulse_wave()
    assert cycle_average(time, current, PERIOD, 3, stop=20e-9) == pytest.approx(6.925e-6, rel=0.005)
    with pytest.raises(PumpError):
        cycle_average(time[:-50], current[:-50], PERIOD, 3, stop=20e-9)


def test_unequal_lengths_fail():
    time, current = pulse_wave()
    with pytest.raises(PumpError):
        cycle_average(time, current[:-1], PERIOD, 2)


def test_time_not_increasing_fails():
    time, current = pulse_wave()
    with pytest.raises(PumpError):
        cycle_average(time[::-1], current, PERIOD, 2)


def test_non_finite_sample_fails():
    time, current = pulse_wave()
    current = current.copy()
    current[-5] = np.nan
    with pytest.raises(PumpError):
        cycle_average(time, current, PERIOD, 2)


@pytest.mark.parametrize("name", ["pump_garbled.txt", "pump_short_row.txt", "pump_missing.txt"])
def test_bad_wave_file_fails(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name)


# flatness

def test_flatness_known():
    center, worst, control = flatness({-0.84: 11e-6, 0.0: 10e-6, 0.84: 8.5e-6})
    assert center == pytest.approx(10e-6)
    assert worst == pytest.approx(-15.0)
    assert control == pytest.approx(0.84)


def test_flatness_other_order():
    center, worst, control = flatness({-0.84: 8.5e-6, 0.0: 10e-6, 0.84: 11e-6})
    assert worst == pytest.approx(-15.0)
    assert control == pytest.approx(-0.84)


def test_flatness_keeps_a_positive_worst():
    _, worst, control = flatness({-0.84: 12e-6, 0.0: 10e-6, 0.84: 9.5e-6})
    assert worst == pytest.approx(20.0)
    assert control == pytest.approx(-0.84)


def test_flatness_of_a_negative_current():
    _, worst, _ = flatness({-0.84: -12e-6, 0.0: -10e-6, 0.84: -10.5e-6})
    assert worst == pytest.approx(20.0)


@pytest.mark.parametrize("points", [
    {},
    {-0.84: 11e-6, 0.84: 9e-6},
    {0.0: 10e-6},
    {-0.84: 11e-6, 0.0: 0.0, 0.84: 9e-6},
    {-0.84: float("nan"), 0.0: 10e-6, 0.84: 9e-6},
])
def test_flatness_bad_points_fail(points):
    with pytest.raises(PumpError):
        flatness(points)


# tracking transconductance and leakage

def test_transconductance_known():
    assert transconductance([0.02, -0.02], [19.64e-9, -19.64e-9]) == pytest.approx(982e-9)


def test_transconductance_sign():
    assert transconductance([-0.02, 0.02], [19.64e-9, -19.64e-9]) == pytest.approx(-982e-9)


@pytest.mark.parametrize("inputs, currents", [
    ([0.02, 0.02], [1e-9, 2e-9]),
    ([0.02], [1e-9]),
    ([0.02, -0.02], [1e-9]),
    ([0.02, -0.02], [1e-9, float("inf")]),
])
def test_transconductance_bad_points_fail(inputs, currents):
    with pytest.raises(PumpError):
        transconductance(inputs, currents)


def test_worst_magnitude_both_orders():
    assert worst_magnitude([1e-9, -3e-9, 2e-9]) == pytest.approx(-3e-9)
    assert worst_magnitude([2e-9, 1e-9, -3e-9]) == pytest.approx(-3e-9)
    assert worst_magnitude([-1e-9, 3e-9]) == pytest.approx(3e-9)


@pytest.mark.parametrize("values", [[], [1e-9, float("nan")]])
def test_worst_magnitude_bad_values_fail(values):
    with pytest.raises(PumpError):
        worst_magnitude(values)


def test_offset_known():
    # 1 uS at 16.5 mV/ps needs 16.5 nA for each ps
    assert offset_ps(16.5e-9, 1e-6) == pytest.approx(1.0)
    assert offset_ps(-33e-9, 1e-6) == pytest.approx(-2.0)
    assert offset_ps(16.5e-9, 2e-6) == pytest.approx(0.5)


def test_offset_needs_positive_gain():
    with pytest.raises(PumpError):
        offset_ps(1e-9, 0.0)
    with pytest.raises(PumpError):
        offset_ps(1e-9, 1e-6, -16.5)


def test_gain_change_known():
    # 2 uA at 100 ps against 5 uA at 250 ps is the same gain
    assert gain_change(2e-6, 100e-12, 5e-6, 250e-12) == pytest.approx(0.0)
    assert gain_change(1e-6, 100e-12, 5e-6, 250e-12) == pytest.approx(-50.0)
    assert gain_change(4e-6, 100e-12, 5e-6, 250e-12) == pytest.approx(100.0)


def test_gain_change_keeps_the_sign_of_the_current():
    assert gain_change(-1.6e-6, 100e-12, -5e-6, 250e-12) == pytest.approx(-20.0)


@pytest.mark.parametrize("arguments", [
    (2e-6, 250e-12, 5e-6, 100e-12),
    (2e-6, 0.0, 5e-6, 250e-12),
    (2e-6, 100e-12, 0.0, 250e-12),
    (float("nan"), 100e-12, 5e-6, 250e-12),
])
def test_gain_change_bad_points_fail(arguments):
    with pytest.raises(PumpError):
        gain_change(*arguments)


# small-error gain

def lag_currents(gain_per_ps, offset=0.0, lags=(5, 20, 250), far_gain=25e-9):
    """Currents of a pump with one gain at the small lags and another at 250 ps."""
    currents = {}
    for lag in lags:
        slope = far_gain if lag == 250 else gain_per_ps.get(lag, far_gain)
        currents[lag * 1e-12] = offset + slope * lag
        currents[-lag * 1e-12] = offset - slope * lag
    return currents


def test_small_error_gain_known():
    changes, worst = small_error_gain(lag_currents({5: 12.5e-9, 20: 20e-9}), 250e-12)
    assert changes[5e-12] == pytest.approx(-50.0)
    assert changes[20e-12] == pytest.approx(-20.0)
    assert worst == pytest.approx(5e-12)


def test_small_error_gain_ignores_offset():
    changes, _ = small_error_gain(lag_currents({5: 25e-9, 20: 30e-9}, offset=0.4e-6), 250e-12)
    assert changes[5e-12] == pytest.approx(0.0, abs=1e-9)
    assert changes[20e-12] == pytest.approx(20.0)


def test_small_error_gain_worst_in_both_orders():
    first = small_error_gain(lag_currents({5: 20e-9, 20: 35e-9}), 250e-12)
    second = small_error_gain(lag_currents({5: 35e-9, 20: 20e-9}), 250e-12)
    assert first[1] == pytest.approx(20e-12)
    assert second[1] == pytest.approx(5e-12)
    assert first[0][20e-12] == pytest.approx(40.0)
    assert second[0][5e-12] == pytest.approx(40.0)


def test_small_error_gain_swapped_sign():
    currents = lag_currents({5: 25e-9, 20: 25e-9})
    currents[5e-12], currents[-5e-12] = currents[-5e-12], currents[5e-12]
    changes, worst = small_error_gain(currents, 250e-12)
    assert changes[5e-12] == pytest.approx(-200.0)
    assert worst == pytest.approx(5e-12)


def test_small_error_gain_missing_mirror_fails():
    currents = lag_currents({5: 25e-9, 20: 25e-9})
    del currents[-20e-12]
    with pytest.raises(PumpError):
        small_error_gain(currents, 250e-12)


@pytest.mark.parametrize("currents, far", [
    ({5e-12: 0.1e-6, -5e-12: -0.1e-6}, 250e-12),
    ({250e-12: 6e-6, -250e-12: -6e-6}, 250e-12),
    ({5e-12: float("nan"), -5e-12: -0.1e-6, 250e-12: 6e-6, -250e-12: -6e-6}, 250e-12),
    ({5e-12: 0.1e-6, -5e-12: -0.1e-6, 250e-12: 6e-6, -250e-12: 6e-6}, 250e-12),
    ({5e-12: 0.1e-6, -5e-12: -0.1e-6, 250e-12: 6e-6, -250e-12: -6e-6}, 0.0),
])
def test_small_error_gain_bad_points_fail(currents, far):
    with pytest.raises(PumpError):
        small_error_gain(currents, far)
