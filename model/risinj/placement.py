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


def bands_to_try(frequencies, target=4.0e9, first=(2, 5), bands=8):
    """Bands still to be run in a search for the one nearest the target: a first pair, then the
    band that the measured step points to and its neighbour on the far side of the target."""
    if len(frequencies) < 2:
        return [band for band in first if band not in frequencies]
    nearest = nearest_band(frequencies, target)
    low, high = min(frequencies), max(frequencies)
    step = (frequencies[high] - frequencies[low]) / (high - low)
    if step <= 0:
        raise PlacementError(f"the frequency does not rise with the band code (step {step / 1e6:.1f} MHz)")
    guess = int(min(max(round(nearest + (target - frequencies[nearest]) / step), 0), bands - 1))
    side = guess + (1 if frequencies.get(guess, target) < target else -1)
    return [band for band in (guess, side) if band not in frequencies and 0 <= band < bands]


def search_band(measure, target=4.0e9, rounds=4, first=(2, 5)):
    """The band nearest the target, where measure(bands) runs a list of bands and returns
    {band: frequency}. Returns the band and every frequency measured."""
    found = {}
    for _ in range(rounds):
        queue = bands_to_try(found, target, first)
        if not queue:
            break
        measured = measure(queue)
        if set(measured) != set(queue):
            raise PlacementError(f"bands {queue} were asked for and {sorted(measured)} came back")
        found.update(measured)
    return nearest_band(found, target), found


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


def counts_per_cycle(ref, out, first, number, ratio=RATIO):
    """Output edges in each of number reference cycles starting with the first edge at or after first."""
    _, counts, _, chosen = _chosen_cycles(ref, out, first, number, ratio)
    return counts[chosen]


def _chosen_cycles(ref, out, first, number, ratio):
    try:
        starts, counts, raw = cycles(ref, out, ratio)
    except LockError as error:
        raise PlacementError(str(error)) from None
    chosen = np.nonzero(starts >= first)[0][:number]
    if len(chosen) < number:
        raise PlacementError(f"{len(chosen)} reference cycles after {first * 1e9:.2f} ns, {number} needed")
    return starts, counts, raw, chosen


def centred_counts(ref, out, first, number, ratio=RATIO):
    """Output edges in each of number reference cycles starting with the first edge at or after first,
    each cycle moved to start half an output period away from the outputs' mean place in it.

    Counted from the reference edges themselves, an output edge within a few picoseconds of them
    reads 15 and 17 for a movement that small. Moved so, a count changes only when the output moves
    by half an output period against the reference. Returns the counts and the margin, the least
    distance of an output edge from the moved starts over those cycles.
    """
    starts, _, raw, chosen = _chosen_cycles(ref, out, first, number, ratio)
    period = float(np.median(np.diff(np.asarray(ref, dtype=float)))) / ratio
    angle = 2 * np.pi * raw[chosen] / period
    place = float(np.mod(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi), period))
    shift = float(np.mod(place + period / 2, period))
    moved = np.asarray(ref, dtype=float)[:chosen[-1] + 2] + shift
    try:
        moved_starts, counts, moved_raw = cycles(moved, out, ratio)
    except LockError as error:
        raise PlacementError(str(error)) from None
    index = np.searchsorted(moved_starts, starts[chosen] + shift - period * 1e-3)
    margin = np.minimum(moved_raw[index], period - moved_raw[index])
    return counts[index], float(margin.min())


def slope(time, value, start, stop):
    """Least-squares slope of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or time.shape != value.shape:
        raise PlacementError(f"fewer than three samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.polyfit(time[inside] - start, value[inside], 1)[0])


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, so that a run's uneven steps weigh nothing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time.shape != value.shape or not stop > start:
        raise PlacementError(f"fewer than two samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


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
