import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from risinj.detector import (DetectorError, analyse, pulse_centres, read_sweep, settled,  # noqa: E402
                             tank_level, walk_band)

CASES = Path(__file__).resolve().parent / "cases"
REF = 4e-9
F_TANK = 4e9
VDD = 1.8
CENTRE = 1.0e-9
WIDTH = 40e-12


def point(held_final, cycles=4, start=0.0, ratio=0.76, step=1e-12):
    """inj_g pulses centred on CENTRE + k REF, held voltage creeping toward held_final."""
    time = np.arange(0, CENTRE + cycles * REF - 0.2e-9, step)
    inj_g = np.zeros_like(time)
    held = np.full_like(time, start)
    value = start
    for k in range(cycles):
        centre = CENTRE + k * REF
        rise = np.clip((time - (centre - WIDTH / 2)) / 10e-12 + 0.5, 0, 1)
        fall = np.clip((time - (centre + WIDTH / 2)) / 10e-12 + 0.5, 0, 1)
        inj_g += VDD * (rise - fall)
        value = ratio * value + (1 - ratio) * held_final
        held[time > centre + 30e-12] = value
    return {"time": time, "v(inj_g)": inj_g, "v(vs_p)": 0.75 + held / 2, "v(vs_n)": 0.75 - held / 2}


def bench(sampler_offset, pump_offset_v, slope=-16e-3, gm=0.7e-6, phases=(-4e-12, 0.0, 4e-12), cycles=4,
          start=0.0):
    """Three phase points of a detector with a known null and a linear pump."""
    points, tank = [], []
    for phase in phases:
        held = slope * (phase - sampler_offset) * 1e12
        points.append(point(held, cycles, start))
        tank.append(CENTRE + (cycles - 1) * REF + phase)
    sweep_v = np.linspace(-0.2, 0.2, 41)
    sweep_i = gm * (sweep_v - pump_offset_v)
    return points, tank, (sweep_v, sweep_i)


def test_pulse_centres():
    wave = point(0.0)
    centres = pulse_centres(wave["time"], wave["v(inj_g)"], VDD / 2)
    assert centres == pytest.approx(CENTRE + REF * np.arange(4), abs=0.05e-12)


@pytest.mark.parametrize("final", [0.05, -0.03])
def test_settled_value_of_a_geometric_creep(final):
    values = final - final * 0.7 ** np.arange(1, 5)
    value, ratio = settled(values)
    assert value == pytest.approx(final, abs=1e-6)
    assert ratio == pytest.approx(0.7, abs=1e-6)


def test_settled_refuses_growth_and_garbage():
    with pytest.raises(DetectorError):
        settled([0.01, 0.02, 0.04])
    with pytest.raises(DetectorError):
        settled([0.01, np.nan, 0.02])
    with pytest.raises(DetectorError):
        settled([0.01, 0.02])


@pytest.mark.parametrize("offset", [2.5e-12, -2.5e-12])
def test_offset_of_the_sampler_alone(offset):
    points, tank, sweep = bench(offset, 0.0)
    figures = analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)
    assert figures["offset_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert figures["sampler_offset_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert figures["slope_mv_per_ps"] == pytest.approx(-16.0, rel=0.01)
    assert figures["gain_na_per_ps"] == pytest.approx(-16e-3 * 0.7e-6 * 1e9, rel=0.01)


@pytest.mark.parametrize("offset", [1.5e-12, -2.0e-12])
def test_three_cycle_points_read_from_their_first_hold(offset):
    points, tank, sweep = bench(offset, 0.0, cycles=3, start=0.03)
    figures = analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD, skip=0)
    assert figures["offset_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert figures["slope_mv_per_ps"] == pytest.approx(-16.0, rel=0.01)
    assert figures["settle_ratio"] == pytest.approx(0.76, abs=0.01)


def test_three_cycle_points_with_the_first_hold_left_out_fail():
    points, tank, sweep = bench(1e-12, 0.0, cycles=3, start=0.03)
    with pytest.raises(DetectorError):
        analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD, skip=1)


def test_skipping_a_geometric_hold_leaves_the_offset():
    points, tank, sweep = bench(-1.2e-12, 5e-3, start=-0.02)
    first = analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD, skip=0)
    second = analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD, skip=1)
    assert first["offset_ps"] == pytest.approx(second["offset_ps"], abs=0.01)
    assert first["offset_ps"] == pytest.approx(-1.2 - 5e-3 / 16e-3, abs=0.05)


def test_pump_offset_adds_with_its_sign():
    # the pump nulls at +16 mV held, which the detector reads 1 ps before its own null
    points, tank, sweep = bench(1e-12, 16e-3)
    figures = analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)
    assert figures["offset_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["pump_offset_ps"] == pytest.approx(-1.0, abs=0.05)


def test_leak_in_picoseconds():
    points, tank, sweep = bench(0.0, 0.0)
    figures = analyse(points, tank, REF, F_TANK, sweep, 5.6e-9, VDD)
    # gain is -11.2 nA/ps, so +5.6 nA of leakage moves the null by +0.5 ps
    assert figures["leak_ps"] == pytest.approx(0.5, abs=0.01)


def test_points_that_are_not_monotonic_fail():
    points, tank, sweep = bench(0.0, 0.0)
    points[2] = point(0.08)
    with pytest.raises(DetectorError):
        analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)


def test_held_voltage_outside_the_sweep_fails():
    points, tank, sweep = bench(0.0, 0.0, slope=-60e-3)
    with pytest.raises(DetectorError):
        analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)


def test_missing_probe_fails():
    points, tank, sweep = bench(0.0, 0.0)
    del points[1]["v(vs_n)"]
    with pytest.raises(DetectorError):
        analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)


def test_missing_pulses_fail():
    points, tank, sweep = bench(0.0, 0.0)
    points[0]["v(inj_g)"][:] = 0.0
    with pytest.raises(DetectorError):
        analyse(points, tank, REF, F_TANK, sweep, 0.0, VDD)


def test_sweep_file():
    sweep = read_sweep(CASES / "det_sweep.txt")
    assert list(sweep["v(dsrc)"]) == [-0.1, 0.0, 0.1]
    assert sweep["i(vmn)"][2] == pytest.approx(1e-8)


def test_garbled_and_missing_sweep_files_fail():
    with pytest.raises(DetectorError):
        read_sweep(CASES / "det_sweep_garbled.txt")
    with pytest.raises(DetectorError):
        read_sweep(CASES / "no_such_sweep.txt")


def tank(swing, common, freq, start=0.0, stop=6e-9, step=1e-12):
    """Free-running tank sides, each a sinusoid of half the differential peak about common."""
    time = np.arange(start, stop, step)
    phase = 2 * np.pi * freq * time
    return {"time": time, "v(tank_p)": common + 0.5 * swing * np.sin(phase),
            "v(tank_n)": common - 0.5 * swing * np.sin(phase)}


def test_tank_level_of_a_known_tank():
    level = tank_level(tank(0.9, 0.54, 4.02e9), 3e-9)
    assert level["swing"] == pytest.approx(0.9, rel=0.002)
    assert level["common"] == pytest.approx(0.54, abs=1e-3)
    assert level["freq"] == pytest.approx(4.02e9, rel=1e-4)


def test_tank_level_reads_after_the_start_only():
    wave = tank(0.9, 0.54, 4e9)
    early = wave["time"] < 3e-9
    wave["v(tank_p)"][early] += 0.3
    level = tank_level(wave, 3e-9)
    assert level["common"] == pytest.approx(0.54, abs=1e-3)


def test_tank_level_refuses_a_dead_tank_and_missing_sides():
    with pytest.raises(DetectorError):
        tank_level(tank(0.05, 0.54, 4e9), 3e-9)
    wave = tank(0.9, 0.54, 4e9)
    del wave["v(tank_n)"]
    with pytest.raises(DetectorError):
        tank_level(wave, 3e-9)
    wave = tank(0.9, 0.54, 4e9)
    wave["v(tank_p)"][100] = np.nan
    with pytest.raises(DetectorError):
        tank_level(wave, 3e-9)



# free-running frequency of each band (GHz), rising by 80 to 90 MHz a band
BANDS = [3.72, 3.805, 3.89, 3.975, 4.06, 4.14, 4.225, 4.31]


def band_table(shift=0.0):
    runs = []

    def measure(band):
        runs.append(band)
        return (BANDS[band] + shift) * 1e9

    return measure, runs


def test_walk_down_to_the_nearest_band():
    measure, runs = band_table()
    band, found = walk_band(measure, 4.0e9, 4)
    assert band == 3
    assert runs == [4, 3]
    assert found[3] == pytest.approx(3.975e9)


def test_walk_up_stops_once_the_target_is_straddled():
    measure, runs = band_table(-0.2)
    band, _ = walk_band(measure, 4.0e9, 4)
    assert band == 6
    assert runs == [4, 5, 6]


def test_walk_ends_at_the_last_band():
    measure, runs = band_table(-0.4)
    band, _ = walk_band(measure, 4.0e9, 4)
    assert band == 7
    assert runs == [4, 5, 6, 7]


def test_walk_refuses_falling_bands_and_bad_frequencies():
    with pytest.raises(DetectorError):
        walk_band(lambda band: (5.0 - 0.1 * band) * 1e9, 4.0e9, 4)
    for bad in (float("nan"), -4e9, 0.0, None, "4e9"):
        with pytest.raises(DetectorError):
            walk_band(lambda band: bad, 4.0e9, 4)
    with pytest.raises(DetectorError):
        walk_band(band_table()[0], 4.0e9, 8)
