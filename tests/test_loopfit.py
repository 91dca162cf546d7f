import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.loopfit import (FitError, between_strobes, correction_fit, fill_table, filter_fit,  # noqa: E402
                            settle_time, worst_in_band)

FNOM = 4e9


def tank_with_strobe(frequency, delay, strobe=5.5e-9, start=2.5e-9, stop=7e-9):
    """Rising crossings of a tank at frequency that falls delay behind at the strobe."""
    times = np.arange(start, stop, 1 / frequency) + 0.1e-12
    return np.where(times > strobe, times + delay, times), np.array([1.5e-9, strobe, 9.5e-9])


# frequency between strobes

def test_frequency_and_step_at_one_strobe():
    rises, strobes = tank_with_strobe(4.003e9, 3.7e-12)
    frequency, steps, _ = between_strobes(rises, strobes, FNOM)
    assert frequency == pytest.approx(4.003e9, abs=2e3)
    assert steps == pytest.approx([3.7e-12], abs=0.01e-12)


def test_a_tank_moving_ahead_gives_a_negative_step():
    rises, strobes = tank_with_strobe(3.998e9, -1.2e-12)
    _, steps, _ = between_strobes(rises, strobes, FNOM)
    assert steps == pytest.approx([-1.2e-12], abs=0.01e-12)


def test_no_strobe_inside_fails():
    rises, _ = tank_with_strobe(4e9, 0.0)
    with pytest.raises(FitError):
        between_strobes(rises, [1.0e-9], FNOM)


def test_too_few_crossings_fail():
    with pytest.raises(FitError):
        between_strobes([1e-9, 1.25e-9], [1.1e-9], FNOM)


# frequency table

def test_table_adds_the_varactor_capacitance_to_every_band():
    # 1/f^2 falls by 2% a band code and the varactor adds the same share in every band
    def freq(band, control, temperature):
        return (1 / (1.0 - 0.02 * band - 0.01 * control + 1e-4 * (temperature - 27))) ** 0.5 * 4e9

    bands, controls, temperatures = [3, 4, 5], [-0.26, 0.0, 0.26], [-40.0, 27.0, 125.0]
    measured = {(band, 0.0, 27.0): freq(band, 0.0, 27.0) for band in bands}
    measured.update({(4, control, temperature): freq(4, control, temperature)
                     for control in controls for temperature in temperatures})
    table, share = fill_table(bands, controls, temperatures, measured, 4, 27.0)
    expected = [[[freq(band, control, temperature) for control in controls] for band in bands]
                for temperature in temperatures]
    assert table == pytest.approx(np.array(expected), rel=1e-12)
    assert share == pytest.approx(11 / 27)


def test_table_without_a_home_run_fails():
    measured = {(band, 0.0, 27.0): 4e9 + band for band in (3, 4)}
    with pytest.raises(FitError):
        fill_table([3, 4], [-0.26, 0.0, 0.26], [-40.0, 27.0], measured, 4, 27.0)


def test_table_with_a_bad_frequency_fails():
    measured = {(4, control, temperature): 4e9 for control in (-0.26, 0.0, 0.26) for temperature in (-40.0, 27.0)}
    measured[(4, 0.26, 27.0)] = float("nan")
    with pytest.raises(FitError):
        fill_table([4], [-0.26, 0.0, 0.26], [-40.0, 27.0], measured, 4, 27.0)


# correction curve

def simulate(beta, lag, start, drift, cycles, half=125e-12):
    errors = [start]
    for _ in range(cycles):
        error = errors[-1]
        correction = beta * half / (2 * math.pi) * math.sin(2 * math.pi * error / half)
        errors.append(error - correction + lag + drift)
    return np.array(errors)


@pytest.mark.parametrize("beta,lag", [(0.28, 3.7e-12), (0.14, -1.0e-12)])
def test_curve_from_a_pull_in(beta, lag):
    drift = 0.5e-12
    errors = np.concatenate([simulate(beta, lag, 56e-12, drift, 10), simulate(beta, lag, -56e-12, drift, 10)])
    drifts = np.full(len(errors) - 1, drift)
    # the jump from one run to the other is a reference step, given as its drift
    drifts[10] = errors[11] - errors[10] + beta * 125e-12 / (2 * math.pi) * math.sin(
        2 * math.pi * errors[10] / 125e-12) - lag
    before, after, fitted_beta, fitted_lag, _ = correction_fit(errors, drifts)
    assert fitted_beta == pytest.approx(beta, rel=1e-3)
    assert fitted_lag == pytest.approx(lag, abs=0.01e-12)
    assert np.interp(10e-12, before, after) == pytest.approx(
        10e-12 - beta * 125e-12 / (2 * math.pi) * math.sin(2 * math.pi * 10e-12 / 125e-12), abs=0.05e-12)
    assert before[0] == pytest.approx(-62.5e-12) and after[-1] == pytest.approx(62.5e-12)


def wrapped(errors, half=125e-12):
    return (np.asarray(errors) + half / 2) % half - half / 2


@pytest.mark.parametrize("start,step,drift", [(60e-12, -70e-12, 3e-12), (-60e-12, 70e-12, -3e-12)])
def test_curve_across_the_lock_edge(start, step, drift):
    # the first pulses sit on the edge and drift over it, then a reference step carries the error
    # over the other edge; the errors come back wrapped to the half period, as the bench reads them
    beta, lag = 0.25, 0.2e-12
    first = simulate(beta, lag, start, drift, 12)
    second = simulate(beta, lag, simulate(beta, lag, first[-1], drift + step, 1)[1], drift, 10)
    errors = wrapped(np.concatenate([first, second]))
    drifts = np.full(len(errors) - 1, drift)
    drifts[12] = drift + step
    jumps = errors[:-1] - (errors[1:] - drifts)
    assert np.sum(np.abs(jumps) > 62.5e-12) >= 2
    before, after, fitted_beta, fitted_lag, _ = correction_fit(errors, drifts)
    assert fitted_beta == pytest.approx(beta, rel=1e-3)
    assert fitted_lag == pytest.approx(lag, abs=0.01e-12)


def test_curve_that_over_corrects_fails():
    # small-error beta 0.6, but a slope of 1.3 at a quarter of the half period
    half, lag = 125e-12, 0.3e-12

    def correction(error):
        angle = 2 * math.pi * error / half
        return half / (2 * math.pi) * (1.9 * math.sin(angle) - 0.65 * math.sin(2 * angle))

    errors = wrapped(np.linspace(-60e-12, 60e-12, 25)[np.argsort(np.arange(25) * 7 % 25)])
    drifts = [errors[i + 1] - errors[i] + correction(errors[i]) - lag for i in range(len(errors) - 1)]
    with pytest.raises(FitError, match="folds back"):
        correction_fit(errors, drifts)


def test_curve_with_too_few_pulses_fails():
    with pytest.raises(FitError):
        correction_fit([10e-12, 8e-12, 6e-12, 5e-12, 4e-12], np.zeros(4))
    with pytest.raises(FitError):
        correction_fit(np.linspace(50e-12, 10e-12, 8), np.zeros(7), harmonics=0)


def test_curve_that_grows_an_error_fails():
    errors = np.array([2e-12, 3e-12, 4.5e-12, 6.8e-12, 10e-12, 15e-12])
    with pytest.raises(FitError):
        correction_fit(errors, np.zeros(5), harmonics=1)


def test_curve_with_missing_drifts_fails():
    with pytest.raises(FitError):
        correction_fit(np.linspace(50e-12, 10e-12, 8), np.zeros(3))


# filter

def network(frequency, r=20e3, c1=10e-12, c2=0.7e-12):
    s = 2j * math.pi * frequency
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def test_filter_values_come_back():
    frequencies = np.logspace(4, 8, 9)
    assert filter_fit(frequencies, network(frequencies)) == pytest.approx((20e3, 10e-12, 0.7e-12), rel=0.01)


def test_filter_of_doubled_resistor():
    frequencies = np.logspace(4, 8, 9)
    assert filter_fit(frequencies, network(frequencies, r=40e3))[0] == pytest.approx(40e3, rel=0.01)


def test_filter_with_a_nan_fails():
    frequencies = np.logspace(4, 8, 5)
    values = network(frequencies)
    values[2] = complex("nan")
    with pytest.raises(FitError):
        filter_fit(frequencies, values)


# worst of three and settling

@pytest.mark.parametrize("values", [[150e3, 200e3, 230e3], [230e3, 200e3, 150e3]])
def test_worst_bandwidth_in_both_orders(values):
    # 150/140 is a smaller ratio than 260/230
    assert worst_in_band(values, 140e3, 260e3) == 150e3


@pytest.mark.parametrize("values", [[100e3, 300e3], [300e3, 100e3]])
def test_worst_bandwidth_outside_in_both_orders(values):
    assert worst_in_band(values, 140e3, 260e3) == 100e3


@pytest.mark.parametrize("values", [[130e3, 250e3], [250e3, 130e3]])
def test_worst_bandwidth_high_side_in_both_orders(values):
    # 130 kHz lies outside the band and 250 kHz inside it
    assert worst_in_band(values, 140e3, 260e3) == 130e3


def test_settle_time():
    times = np.arange(10) * 1e-6
    errors = np.array([20, 10, 5, 2.5, 1.2, 0.6, 0.3, 0.2, 0.1, 0.0]) * 1e-12
    assert settle_time(times, errors, 1e-12) == pytest.approx(5e-6)


def test_never_settling_fails():
    times = np.arange(5) * 1e-6
    with pytest.raises(FitError):
        settle_time(times, np.array([0, 0, 0, 0, 5e-12]), 1e-12)
