import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.placement import (PlacementError, bands_to_try, centred_counts, search_band, counts_per_cycle, edge_delay,  # noqa: E402
                              mean_over, nearest_band, pulse_balance, right_sign, slope)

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


def _bands(step=60e6, base=3.78e9):
    return {band: base + step * band for band in range(8)}


def test_band_search_finds_the_nearest():
    table = _bands()
    measured = {}
    for _ in range(4):
        queue = bands_to_try(measured)
        if not queue:
            break
        measured.update({band: table[band] for band in queue})
    assert nearest_band(measured) == nearest_band(table) == 4
    assert len(measured) <= 4


def test_band_search_from_either_end():
    for base, expected in ((3.60e9, 7), (4.05e9, 0)):
        table = _bands(base=base)
        measured = {}
        while queue := bands_to_try(measured):
            measured.update({band: table[band] for band in queue})
        assert nearest_band(measured) == expected


def test_band_search_falling_step_fails():
    with pytest.raises(PlacementError):
        bands_to_try({2: 4.1e9, 5: 3.9e9})


@pytest.mark.parametrize("nearest", range(8))
def test_search_band_finds_every_code(nearest):
    # 50 MHz a code, with 4 GHz 10 MHz above the nearest code
    table = {band: 3.99e9 + 50e6 * (band - nearest) for band in range(8)}
    calls = []

    def measure(bands):
        calls.extend(bands)
        return {band: table[band] for band in bands}

    chosen, found = search_band(measure, 4.0e9)
    assert chosen == nearest
    assert len(calls) == len(set(calls)) <= 4
    assert set(found) == set(calls)


def test_search_band_with_a_missing_band_fails():
    with pytest.raises(PlacementError):
        search_band(lambda bands: {bands[0]: 4.0e9}, 4.0e9)


def test_search_band_from_a_given_pair():
    table = {band: 3.78e9 + 60e6 * band for band in range(8)}
    calls = []

    def measure(bands):
        calls.extend(bands)
        return {band: table[band] for band in bands}

    chosen, _ = search_band(measure, 4.0e9, first=(4, 5))
    assert chosen == 4
    assert calls[:2] == [4, 5] and len(calls) <= 3


def test_mean_over_weighs_time_not_samples():
    # dense samples on a short high stretch must not pull the mean up
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 4e-9, 4)])
    value = np.where(time <= 1e-9, 1.0, 0.0)
    assert mean_over(time, value, 0.0, 4e-9) == pytest.approx(1.05e-9 / 4e-9, rel=1e-3)
    assert mean_over(time, 2 * value, 0.0, 4e-9) == pytest.approx(2 * 1.05e-9 / 4e-9, rel=1e-3)


def test_mean_over_needs_samples():
    with pytest.raises(PlacementError):
        mean_over([0.0, 1.0], [1.0, 1.0], 2.0, 3.0)
    with pytest.raises(PlacementError):
        mean_over([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 2.0)


def counted_edges(place, wobble=0.0, out_period=OUT, cycles=14, ref_period=4e-9):
    """Reference edges and output edges placed place after them, moved by wobble every other cycle."""
    ref = 1e-9 + ref_period * np.arange(cycles + 1)
    out = 1e-9 + place + out_period * np.arange(int(cycles * ref_period / out_period) + 2)
    out = out + wobble * (np.floor((out - 1e-9) / ref_period) % 2)
    return ref, out


def test_centred_counts_edge_on_the_reference():
    # an output edge 1 ps after the reference edge, moved 2 ps earlier every other cycle
    ref, out = counted_edges(1e-12, wobble=-2e-12)
    plain = counts_per_cycle(ref, out, 2e-9, 10)
    assert set(plain) == {15, 17}
    counts, margin = centred_counts(ref, out, 2e-9, 10)
    assert np.all(counts == 16)
    assert margin == pytest.approx(OUT / 2, abs=3e-12)


@pytest.mark.parametrize("ratio, count", [(16.2, 17), (15.8, 15)])
def test_centred_counts_real_slip(ratio, count):
    ref, out = counted_edges(100e-12, out_period=4e-9 / ratio)
    counts, _ = centred_counts(ref, out, 2e-9, 10)
    assert count in counts
    assert np.sum(counts) == pytest.approx(10 * ratio, abs=1)


def test_centred_counts_garbled():
    ref, out = counted_edges(100e-12)
    with pytest.raises(PlacementError):
        centred_counts(ref, out, 50e-9, 10)
    with pytest.raises(PlacementError):
        centred_counts(ref[::-1], out, 2e-9, 10)
    with pytest.raises(PlacementError):
        centred_counts(ref, out[:5], 2e-9, 10)
