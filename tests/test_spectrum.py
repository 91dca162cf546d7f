import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.spectrum import HANN, SpectrumError, spur, worst  # noqa: E402

REF = 4e-9
F0 = 4e9
FR = 1 / REF


def uneven_time(cycles, seed=3):
    # steps of 1 to 6 ps, like a transient with adaptive steps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 6e-12, size=int(cycles * REF / 3e-12) + 100)
    return np.cumsum(steps)


def test_phase_modulation_sidebands():
    # cos(w0 t + m sin(wr t)) has sidebands J1(m)/J0(m), -40.00 dBc for m = 0.02
    time = uneven_time(12)
    value = 0.4 * np.cos(2 * np.pi * F0 * time + 0.02 * np.sin(2 * np.pi * FR * time)) + 0.7
    result = spur(time, value, 2e-9, REF, 10, F0)
    assert result["upper_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["lower_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_twice_the_modulation_reads_6_db_more():
    time = uneven_time(12)
    value = np.cos(2 * np.pi * F0 * time + 0.04 * np.sin(2 * np.pi * FR * time))
    assert spur(time, value, 2e-9, REF, 10, F0)["spur_dbc"] == pytest.approx(-33.98, abs=0.1)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_larger_sideband_is_picked(upper, lower):
    time = uneven_time(12)
    value = (np.cos(2 * np.pi * F0 * time) + upper * np.cos(2 * np.pi * (F0 + FR) * time)
             + lower * np.cos(2 * np.pi * (F0 - FR) * time))
    result = spur(time, value, 2e-9, REF, 10, F0)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["upper_dbc"] == pytest.approx(20 * np.log10(upper), abs=0.1)
    assert result["lower_dbc"] == pytest.approx(20 * np.log10(lower), abs=0.1)


def test_carrier_does_not_leak_onto_the_sidebands():
    # a clean carrier and its harmonics, window started mid-cycle; the floor near -76 dBc
    # is the linear resampling of the uneven steps
    time = uneven_time(12)
    value = np.tanh(3 * np.sin(2 * np.pi * F0 * time + 0.3))
    assert spur(time, value, 1.37e-9, REF, 8, F0)["spur_dbc"] < -70


def test_hann_over_four_cycles():
    time = uneven_time(12)
    value = 0.4 * np.cos(2 * np.pi * F0 * time + 0.02 * np.sin(2 * np.pi * FR * time)) + 0.7
    result = spur(time, value, 2e-9, REF, 4, F0, HANN)
    assert result["upper_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["lower_dbc"] == pytest.approx(-40.0, abs=0.1)
    clean = np.tanh(3 * np.sin(2 * np.pi * F0 * time + 0.3))
    assert spur(time, clean, 1.37e-9, REF, 4, F0, HANN)["spur_dbc"] < -70


def test_hann_needs_four_cycles_and_sound_weights():
    time = uneven_time(12)
    value = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(SpectrumError):
        spur(time, value, 2e-9, REF, 3, F0, HANN)
    with pytest.raises(SpectrumError):
        spur(time, value, 2e-9, REF, 4, F0, (0.5, 0.25))


def test_window_outside_the_waveform_fails():
    time = uneven_time(6)
    value = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(SpectrumError):
        spur(time, value, 2e-9, REF, 8, F0)


def test_too_few_cycles_fail():
    time = uneven_time(12)
    with pytest.raises(SpectrumError):
        spur(time, np.cos(2 * np.pi * F0 * time), 2e-9, REF, 4, F0)


def test_garbled_input_fails():
    time = uneven_time(12)
    value = np.cos(2 * np.pi * F0 * time)
    value[500] = np.nan
    with pytest.raises(SpectrumError):
        spur(time, value, 2e-9, REF, 10, F0)
    with pytest.raises(SpectrumError):
        spur(time[::-1], value, 2e-9, REF, 10, F0)
    with pytest.raises(SpectrumError):
        spur(time, np.cos(2 * np.pi * F0 * time), 2e-9, REF, 10, 4.1e9)


@pytest.mark.parametrize("values", [(-45.0, -38.0), (-38.0, -45.0)])
def test_worst_in_both_orders(values):
    assert worst(values) == -38.0


def test_worst_of_nothing_fails():
    with pytest.raises(SpectrumError):
        worst([])
    with pytest.raises(SpectrumError):
        worst([-40.0, float("nan")])
