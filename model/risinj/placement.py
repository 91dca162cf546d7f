"""Measurements that preset and judge the lock bench's runs: band, reference placement, delays, counts and signs."""

import math

import numpy as np

from .lock import RATIO, LockError, cycles


class PlacementError(ValueError):
    pass


def _edges(values, name, least=2):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlacementError(f"{name}: not a list of times") from None
    if edges.ndim != 1 or len(edges) < least:
        raise PlacementError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PlacementError(f"{name}: edge times do not increase")
    return edges


def nearest_band(frequencies, target=4.0e9):
    """The band whose free-running frequency at zero control lies nearest the target."""
    if not frequencies:
        raise PlacementError("no band measured")
    for band, freq in frequencies.items():
        if not isinstance(freq, (int, float)) or not math.isfinite(freq) or freq <= 0:
            raise PlacementError(f"band {band} has frequency {freq!r}")
    return min(frequencies, key=lambda band: (abs(frequencies[band] - target), band))


def edge_delay(source, target, period):
    """Delay from each source edge to the next target edge, taken modulo period, median of the last few."""
    source = _edges(source, "source")
    target = _edges(target, "target")
    if not period > 0:
        raise PlacementError(f"period {period}")
    later = target[target > source[0]]
    if not len(later):
        raise PlacementError("no target edge after the first source edge")
    before = source[np.searchsorted(source, later, "left") - 1]
    delays = np.mod(later - before, period)
    return float(np.median(delays[-4:]))


def period_of(edges, last=8):
    edges = _edges(edges, "edges", 3)
    return float(np.median(np.diff(edges[-last:])))


def next_edge(edges, at):
    """The free-running edge at or after time at, extrapolated from the last edges measured."""
    edges = _edges(edges, "edges", 3)
    period = period_of(edges)
    return float(edges[-1] + period * math.ceil((at - edges[-1]) / period - 1e-9))


def pfd_placement(pad, received, feedback, release, error, ref_period):
    """Delay of the reference source that puts the feedback edge error after the received edge at release.

    pad and received are the reference at the pad and after ref_rx, feedback is fb_i, all from a
    free-running run of the same deck. A positive error means the divider lags the reference.
    """
    pad = _edges(pad, "pad reference")
    received = _edges(received, "received reference")
    count = min(len(pad), len(received), 4)
    receiver = float(np.median(received[-count:] - pad[-count:]))
    if not 0 < receiver < ref_period / 2:
        raise PlacementError(f"reference receiver delay of {receiver * 1e12:.0f} ps")
    first = next_edge(feedback, release)
    return float(np.mod(first - error - receiver, ref_period)), receiver


def injection_placement(tank, release, lock_offset, start_error, ref_period):
    """Delay of the reference source that starts injection start_error from its lock point.

    tank holds the rising zero crossings of the free-running tank, lock_offset is the locked tank
    crossing less the reference pad edge. A positive start error means the tank lags its lock point.
    """
    crossing = next_edge(tank, release)
    return float(np.mod(crossing - start_error - lock_offset, ref_period))


def tank_errors(ref, tank_rising, tank_falling, offset, period):
    """For each reference edge, the nearest tank crossing of either sign less (edge + offset).

    offset is the expected crossing after the pad edge; the errors lie within a quarter period,
    because a crossing of the other sign lies half a period away.
    """
    ref = _edges(ref, "reference")
    both = np.sort(np.concatenate([_edges(tank_rising, "rising tank"), _edges(tank_falling, "falling tank")]))
    expected = ref + offset
    index = np.clip(np.searchsorted(both, expected), 1, len(both) - 1)
    lower, upper = both[index - 1], both[index]
    nearest = np.where(expected - lower < upper - expected, lower, upper)
    errors = nearest - expected
    # a free-running tank a few percent off 4 GHz puts its crossings a little more than a quarter period apart
    if np.any(np.abs(errors) > period / 4 * 1.05):
        raise PlacementError("a reference edge has no tank crossing within a quarter period")
    return errors


def beta_from_lock(short_period, short_error, long_period, long_error):
    """Share of a timing error removed by one pulse, from the locked errors at two reference periods.

    A shorter reference period leaves the tank further behind each pulse, so its locked error is the
    larger; the other order is a wrong sign and fails.
    """
    values = (short_period, short_error, long_period, long_error)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PlacementError(f"unreadable locked errors {values!r}")
    if not long_period > short_period:
        raise PlacementError("the long period is not longer than the short one")
    spread = short_error - long_error
    if spread <= 0:
        raise PlacementError(f"locked error at the short period {short_error * 1e12:.2f} ps is not above "
                             f"the long period's {long_error * 1e12:.2f} ps")
    return (long_period - short_period) / spread


def beta_from_decay(errors, skip=2, floor=0.05e-12):
    """Share of a timing error removed by one pulse, and the error it settles to, from a pull-in.

    errors holds the timing error at each injection pulse, the reference at 16 output periods.
    The steps between pulses shrink by 1 - beta each; the first skip steps, and every step up to
    the largest, are left out, and the fit ends where a step falls under floor. Steps that grow or
    change sign fail.
    """
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise PlacementError("errors: not a list of numbers") from None
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise PlacementError("errors: not a list of finite numbers")
    steps = np.diff(errors)
    # a start far from the lock point speeds up before it settles, so the fit starts after the largest step
    if len(steps):
        skip = max(skip, int(np.argmax(np.abs(steps))) + 1)
    steps = steps[skip:]
    end = np.nonzero(np.abs(steps) < floor)[0]
    steps = steps[: end[0]] if len(end) else steps
    if len(steps) < 3:
        raise PlacementError(f"{len(steps)} steps above {floor * 1e12:g} ps, at least 3 needed")
    if np.any(np.sign(steps) != np.sign(steps[0])):
        raise PlacementError("the steps change sign, so the error does not settle monotonically")
    ratio = float(np.exp(np.polyfit(np.arange(len(steps)), np.log(np.abs(steps)), 1)[0]))
    if not 0 < ratio < 1:
        raise PlacementError(f"the steps grow by {ratio:.3f} a pulse, so the error does not settle")
    final = float(errors[skip + len(steps)] + steps[-1] * ratio / (1 - ratio))
    return 1 - ratio, final


def counts_per_cycle(ref, out, first, number, ratio=RATIO):
    """Output edges in each of number reference cycles starting with the first edge at or after first."""
    try:
        starts, counts, _ = cycles(ref, out, ratio)
    except LockError as error:
        raise PlacementError(str(error)) from None
    chosen = np.nonzero(starts >= first)[0][:number]
    if len(chosen) < number:
        raise PlacementError(f"{len(chosen)} reference cycles after {first * 1e9:.2f} ns, {number} needed")
    return counts[chosen]


def slope(time, value, start, stop):
    """Least-squares slope of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or time.shape != value.shape:
        raise PlacementError(f"fewer than three samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.polyfit(time[inside] - start, value[inside], 1)[0])


def pulse_balance(time, up, down, level, start, stop):
    """Mean of up less down over the window, as a share of the window; positive while up is wider."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise PlacementError("no samples in the window")
    high = (np.asarray(up)[inside] > level).astype(float) - (np.asarray(down)[inside] > level).astype(float)
    return float(np.trapezoid(high, time[inside]) / (time[inside][-1] - time[inside][0]))


def right_sign(error, movement):
    """A correction of the right sign moves the control against the error's sign, and by some amount."""
    return bool(error != 0 and movement != 0 and math.copysign(1, error) != math.copysign(1, movement))
