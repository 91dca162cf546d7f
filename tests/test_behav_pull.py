import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.behav import FitError, amplitude_pull, half_cycle_peaks  # noqa: E402

FREQ = 4.003e9
SWING = 0.85
CENTRE = 4.6e-9
WINDOW = 2.4e-9


def tank(pull=0.0, step=0.0, dip=0.0, recovery=0.45e-9, shift=0.0, stop=7.2e-9):
    """A tank at FREQ that, after CENTRE, falls behind by step, loses dip of its amplitude and gets it
    back with the recovery time, while its frequency moves by pull times the amplitude lost."""
    time = np.arange(0.0, stop, 5e-12)
    after = np.clip(time - CENTRE, 0.0, None)
    lost = np.where(time > CENTRE, -dip * np.exp(-after / recovery), 0.0)
    # the integral of the amplitude lost, in closed form
    integral = np.where(time > CENTRE, -dip * recovery * (1 - np.exp(-after / recovery)), 0.0)
    phase = FREQ * (time + shift) - FREQ * step * (time > CENTRE) + pull * integral
    return time, (SWING + lost) * np.sin(2 * np.pi * phase)


def test_peaks_known():
    time, wave = tank()
    _, middles, peaks = half_cycle_peaks(time, wave)
    assert len(middles) == len(peaks) > 50
    assert np.max(np.abs(peaks - SWING)) < 0.2e-3


def test_peaks_uneven_steps():
    # steps of 2 to 5 ps, as ngspice takes them
    steps = np.resize([2e-12, 5e-12, 3e-12, 4.5e-12], 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    _, _, peaks = half_cycle_peaks(time, SWING * np.sin(2 * np.pi * FREQ * time))
    assert np.max(np.abs(peaks - SWING)) < 0.2e-3


def test_peaks_too_few():
    time, wave = tank(stop=0.5e-9)
    with pytest.raises(FitError):
        half_cycle_peaks(time, wave)
    with pytest.raises(FitError):
        half_cycle_peaks(time[:-1], wave)


def moved(pull, step, dip, recovery, guard=150e-12):
    """The step that the fit reads: the phase pulled before the guard's end is in it."""
    return step + pull * dip * recovery * (1 - np.exp(-guard / recovery)) / FREQ


def test_pull_known():
    found = amplitude_pull(tank(-50e6, 4e-12, 40e-3), tank(), CENTRE, WINDOW)
    assert found["pull"] == pytest.approx(-50e6, rel=0.03)
    assert found["step"] == pytest.approx(moved(-50e6, 4e-12, 40e-3, 0.45e-9), abs=0.01e-12)
    assert found["rms"] < 0.02e-12
    assert found["recovery"] == pytest.approx(0.45e-9, rel=0.05)
    assert found["dip"] == pytest.approx(-40e-3 * np.exp(-150e-12 / 0.45e-9), rel=0.03)
    assert found["frequency"] == pytest.approx(FREQ, rel=1e-4)


def test_pull_sign_and_step_sign():
    found = amplitude_pull(tank(30e6, -3e-12, 60e-3, 0.8e-9), tank(), CENTRE, WINDOW)
    assert found["pull"] == pytest.approx(30e6, rel=0.05)
    assert found["step"] == pytest.approx(moved(30e6, -3e-12, 60e-3, 0.8e-9), abs=0.01e-12)
    assert found["recovery"] == pytest.approx(0.8e-9 * (1 - np.exp(-(WINDOW - 150e-12) / 0.8e-9)), rel=0.05)


def test_pull_place():
    # the twin crosses zero at whole half periods, so the pulse sits a quarter period after a crossing
    found = amplitude_pull(tank(-50e6, 0.0, 40e-3), tank(), CENTRE, WINDOW)
    crossing = np.round(CENTRE * 2 * FREQ) / (2 * FREQ)
    assert found["place"] == pytest.approx(CENTRE - crossing, abs=0.5e-12)


def test_pull_refused():
    # twins that differ before the pulse, a pulse that takes nothing, a run too short, a pulse too early
    with pytest.raises(FitError):
        amplitude_pull(tank(-50e6, 4e-12, 40e-3, shift=1e-12), tank(), CENTRE, WINDOW)
    with pytest.raises(FitError):
        amplitude_pull(tank(-50e6, 4e-12, 0.0), tank(), CENTRE, WINDOW)
    with pytest.raises(FitError):
        amplitude_pull(tank(-50e6, 4e-12, 40e-3, stop=6e-9), tank(stop=6e-9), CENTRE, WINDOW)
    with pytest.raises(FitError):
        amplitude_pull(tank(-50e6, 4e-12, 40e-3), tank(), 1e-9, WINDOW)
    time, wave = tank(-50e6, 4e-12, 40e-3)
    wave[100] = np.nan
    with pytest.raises(FitError):
        amplitude_pull((time, wave), tank(), CENTRE, WINDOW)
