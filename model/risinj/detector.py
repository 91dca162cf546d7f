"""Static offset of the sampling detector and tracking pump from a few phase points."""

import math
import warnings

import numpy as np

from risinj.wave import crossings


class DetectorError(Exception):
    pass


def read_sweep(path):
    """A DC sweep written by wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                body = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise DetectorError(f"{path}: {error}") from None
    if len(header) < 2 or body.shape[0] < 3 or body.shape[1] != len(header):
        raise DetectorError(f"{path}: {body.shape} values under {len(header)} names")
    if not np.all(np.isfinite(body)):
        raise DetectorError(f"{path}: a value is not finite")
    return {name: body[:, index] for index, name in enumerate(header)}


def pulse_centres(time, inj_g, level):
    """Mean of the rising and falling crossings of every whole pulse."""
    rises = crossings(time, inj_g, level, rising=True)
    falls = crossings(time, inj_g, level, rising=False)
    centres = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            centres.append(0.5 * (rise + after[0]))
    return np.array(centres)


def tank_level(wave, start):
    """Swing (differential peak), common mode and frequency of a free-running tank after start.

    The swing is half the peak-to-peak of tank_p - tank_n, and the common mode is the mean of
    both sides over whole cycles between the first and last rising crossings.
    """
    missing = [key for key in ("time", "v(tank_p)", "v(tank_n)") if key not in wave]
    if missing:
        raise DetectorError(f"tank run: no {', '.join(missing)}")
    time = np.asarray(wave["time"], dtype=float)
    side_p = np.asarray(wave["v(tank_p)"], dtype=float)
    side_n = np.asarray(wave["v(tank_n)"], dtype=float)
    if not (len(time) == len(side_p) == len(side_n)) or not np.all(np.isfinite(side_p - side_n)):
        raise DetectorError("tank run: columns of unequal length or not finite")
    keep = time >= start
    time, side_p, side_n = time[keep], side_p[keep], side_n[keep]
    diff = side_p - side_n
    edges = crossings(time, diff, 0.0)
    if len(edges) < 6 or np.ptp(diff) < 0.2:
        raise DetectorError(f"tank run: no oscillation after {start * 1e9:g} ns ({len(edges)} rising crossings)")
    whole = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    common = 0.5 * (np.trapezoid(side_p[whole], time[whole]) + np.trapezoid(side_n[whole], time[whole])) / span
    return {"swing": 0.5 * np.ptp(diff[whole]), "common": common, "freq": (len(edges) - 1) / span}


def walk_band(measure, target, first, bands=8):
    """The band whose frequency lies nearest the target, and every frequency measured.

    measure(band) runs one band and returns its frequency. The walk starts at first and steps one
    band at a time toward the target, until two adjacent bands lie on either side of it or the
    range ends, so no band is run that could not be the nearest. The frequency must rise with the
    band code.
    """
    if not 0 <= first < bands:
        raise DetectorError(f"first band {first} is outside 0 to {bands - 1}")
    found = {}
    band = first
    while 0 <= band < bands and band not in found:
        freq = measure(band)
        if not isinstance(freq, (int, float)) or not math.isfinite(freq) or freq <= 0:
            raise DetectorError(f"band {band} has frequency {freq!r}")
        found[band] = float(freq)
        band += 1 if freq < target else -1
    order = sorted(found)
    if any(found[low] >= found[high] for low, high in zip(order, order[1:])):
        raise DetectorError("the frequency does not rise with the band code: "
                            + ", ".join(f"band {b} {found[b] / 1e9:.4f} GHz" for b in order))
    return min(found, key=lambda b: (abs(found[b] - target), b)), found


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (np.asarray(value) + 0.5 * period) % period - 0.5 * period


def settled(values, floor=0.3e-3):
    """Settled value of a held voltage that creeps geometrically toward it, cycle by cycle.

    The sampler shares its small hold capacitor with the pump's input every cycle, so the held
    voltage approaches its settled value by a roughly constant ratio a cycle. The last three
    cycles give that ratio (Aitken's extrapolation). A change under floor needs no correction.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise DetectorError(f"need three finite held values, got {list(values)}")
    first, second = values[-2] - values[-3], values[-1] - values[-2]
    if abs(second) < floor:
        return values[-1], float("nan")
    ratio = second / first if first != 0 else np.inf
    if not 0.0 < ratio < 0.9:
        raise DetectorError(f"held voltage does not settle, steps {first * 1e3:.3g} and {second * 1e3:.3g} mV")
    return values[-1] + second * ratio / (1.0 - ratio), ratio


def line_fit(x, y, what):
    """Slope and intercept of three or more points that must be strictly monotonic."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise DetectorError(f"{what}: need three or more finite points")
    order = np.argsort(x)
    if np.any(np.diff(x[order]) <= 0):
        raise DetectorError(f"{what}: two points at the same phase")
    steps = np.diff(y[order])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise DetectorError(f"{what}: not monotonic over the phase points {list(y[order])}")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def null(x, y, what):
    """Where the line through the points crosses zero."""
    slope, intercept = line_fit(x, y, what)
    return -intercept / slope, slope


def analyse(points, tank_times, period, f_tank, sweep, leak, vdd, skip=1):
    """Offset, slope and gain from the phase points and the pump's DC sweep.

    points: dicts with time, v(inj_g), v(vs_p) and v(vs_n), one for each phase point.
    tank_times: rising tank crossing of each point. sweep: (held voltage, pump current) of the
    pump's DC sweep with the held nodes forced. leak: pump current with the pump held (A).
    skip: hold phases left out at the start of each point.
    """
    if len(points) != len(tank_times) or len(points) < 3:
        raise DetectorError("need three or more points, each with its tank crossing")
    tank_period = 1.0 / f_tank
    phases, held, ratios = [], [], []
    for index, (wave, tank_time) in enumerate(zip(points, tank_times)):
        missing = [key for key in ("time", "v(inj_g)", "v(vs_p)", "v(vs_n)") if key not in wave]
        if missing:
            raise DetectorError(f"point {index}: no {', '.join(missing)}")
        time = wave["time"]
        centres = pulse_centres(time, wave["v(inj_g)"], 0.5 * vdd)
        if len(centres) < skip + 3:
            raise DetectorError(f"point {index}: only {len(centres)} injection pulses")
        if np.any(np.abs(np.diff(centres) - period) > 0.02 * period):
            raise DetectorError(f"point {index}: pulses are not one reference period apart")
        phases.append(wrap(tank_time - centres[-1], tank_period))

        # held voltage over each hold phase after the skipped ones
        diff = wave["v(vs_p)"] - wave["v(vs_n)"]
        values = []
        for begin, end in zip(centres[skip:], np.append(centres[skip + 1:], centres[-1] + period)):
            inside = (time >= begin + 0.1 * period) & (time <= end - 0.1 * period)
            if np.count_nonzero(inside) < 5:
                raise DetectorError(f"point {index}: the last hold phase is not in the waveform")
            values.append(np.trapezoid(diff[inside], time[inside]) / np.ptp(time[inside]))
        value, ratio = settled(values)
        held.append(value)
        ratios.append(ratio)

    held_sweep, current_sweep = (np.asarray(column, dtype=float) for column in sweep)
    if len(held_sweep) < 3 or not np.all(np.isfinite(current_sweep)):
        raise DetectorError("the pump sweep has fewer than three finite points")
    if not np.all(np.diff(held_sweep) > 0):
        raise DetectorError("the pump sweep does not rise in held voltage")
    if np.min(held) < held_sweep[0] or np.max(held) > held_sweep[-1]:
        raise DetectorError(f"held voltages {held} fall outside the pump sweep")
    current = np.interp(held, held_sweep, current_sweep)

    phases_ps = np.array(phases) * 1e12
    offset, gain = null(phases_ps, current, "pump current")
    sampler_offset, slope = null(phases_ps, held, "held voltage")
    return {
        "offset_ps": offset,
        "slope_mv_per_ps": slope * 1e3,
        "gain_na_per_ps": gain * 1e9,
        "leak_na": leak * 1e9,
        "leak_ps": -leak / gain,
        "sampler_offset_ps": sampler_offset,
        "pump_offset_ps": offset - sampler_offset,
        "held_mv_at_centre": -slope * sampler_offset * 1e3,
        "gm_us": np.polyfit(held_sweep, current_sweep, 1)[0] * 1e6,
        "settle_ratio": float(np.nanmean(ratios)) if not np.all(np.isnan(ratios)) else 0.0,
        "phases_ps": phases_ps,
        "held_mv": np.array(held) * 1e3,
        "current_na": current * 1e9,
    }
